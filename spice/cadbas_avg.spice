.subckt cadbas_avg vdd vss in out ib rst

* ELEMENT
* The pair is W/L 40 on a replica of W/L 12, so about 0.1 nA of saturation current flows
* at the replica's source-gate voltage. That current and a 4 pF hold keep the charge the
* pair's source node pumps into out at each input edge to 0.6 to 1.3 mV of threshold shift
* over the corners (avg_sq). At ss_cold the limiter below also takes about 4 mV off the top of
* the square, which brings the shift there from 3.7 mV down to 1.3 mV.
xpr a out ib g vdd vss cadbas_pra wp=80 lp=2 nfp=20 wr=12 nfr=3 wellarea=520 wellperim=100

* INPUT LIMITER
* At ff_hot the element's gate would have to sit about 0.19 V above its shared source, so with
* in near vdd the gate amplifier runs into the supply, the element carries up to 6 nA and out
* follows a rail-to-rail in within a chip. The element therefore takes in through a follower
* whose gate sits on vgn, which holds the element's input a below about 0.47 V there. At tt and
* ss_cold vgn rests near vdd and the follower passes in up to 0.46 V and 0.36 V.
xlim in vgn a vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 as=17.4 ad=14.5 ps=123.5 pd=102.9 ; W/L 200 passes 50 mV above mid within 5 mV at ss_cold; its junctions draw about 8 pA from in at ff_hot, which pr_avg_symmetry sees
xlimsink qv ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=5.2 pd=5.2 ; 0.1 nA, as the element's own sink
xlimfeed1 qv qv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; narrow and long for low leakage at ff_hot
xlimfeed2 vgn qv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; twin of xlimfeed1
xlimgate vss vdd vgn vgn sky130_fd_pr__pfet_01v8_lvt w=56 l=4 nf=4 as=16.2 ad=16.2 ps=114 pd=114 ; W/L 14 carries 0.1 nA 0.15 V below vdd at ff_hot and only near vdd at tt
xlimwell vss vgn sky130_fd_pr__model__parasitic__diode_pd2nw area=360 perim=112 ; well of xlimgate

* vgn is charged only by 0.1 nA. Decaps to vdd lift it with the supply at power-up, so the
* follower conducts from the start of rst, and hold it against the follower's gate charge at
* each edge of in.
xcv1 vgn vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcv2 vgn vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcv3 vgn vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcv4 vgn vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* START-UP
* While rst is high the element's gate is pulled one source-gate voltage below its input a, that of
* a tenth of the element at half of ib, so the element carries a few nA, which brings out to a within ms,
* and its gate needs to rise far less at release than from vss. With the gate pulled to vss
* instead it rose for several ms after release, with out followed by the averager all that time.
xgr a vg vg a sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; a tenth of the element
xgrw vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=40 perim=28 ; well of xgr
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
