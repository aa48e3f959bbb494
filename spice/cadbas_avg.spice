.subckt cadbas_avg vdd vss in out ib rst

* ELEMENT
* The pair is W/L 40 on a replica of W/L 12, so about 0.1 nA of saturation current flows
* at the replica's source-gate voltage. That current and a 4 pF hold keep the charge the
* pair's source node pumps into out at each input edge to 0.9 to 3.4 mV of threshold shift
* over the corners (avg_sq).
xpr in out ib g vdd vss cadbas_pra wp=80 lp=2 nfp=20 wr=12 nfr=3 wellarea=520 wellperim=100

* START-UP
* While rst is high the element's gate is pulled to one source-gate voltage below in of a tenth of
* the element at half of ib, so the element carries a few nA, which brings out to in within ms,
* and its gate needs to rise far less at release than from vss. With the gate pulled to vss
* instead it rose for several ms after release, with out followed by the averager all that time.
xgr in vg vg in sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; a tenth of the element
xgrw vss in sky130_fd_pr__model__parasitic__diode_pd2nw area=40 perim=28 ; well of xgr
xgs vg ib gs vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6 ; half of the element mirror's reference squares
xgsw gs rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset switch of the sink
xstart g rst vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; low threshold and wide, so it pulls g against the element amplifier's load

* HOLD CAPACITOR
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.24 pF unit
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc4 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc5 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc6 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc7 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc8 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc9 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc10 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc11 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc12 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc13 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc14 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc15 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc16 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends cadbas_avg
