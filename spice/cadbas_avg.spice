.subckt cadbas_avg vdd vss in out ib rst

* ELEMENT
* The pair is W/L 40 on a replica of W/L 12, so about 0.1 nA of saturation current flows
* at the replica's source-gate voltage. That current and a 4 pF hold keep the charge the
* pair's source node pumps into out at each input edge to 0.9 to 3.4 mV of threshold shift
* over the corners (avg_sq).
xpr in out ib rst vdd vss cadbas_pr wp=80 lp=2 nfp=20 wr=12 nfr=3 wellarea=520 wellperim=100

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
