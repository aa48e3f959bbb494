.subckt cadbas_stage vdd vss in out fb vcm vbp vgp vbn0 ibf ibc rst

* INPUT CAPACITOR
* Cin is 40 unit cells and Cf is 4, for a gain of -10
xcin01 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin02 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin03 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin04 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin05 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin06 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin07 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin08 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin09 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin10 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin11 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin12 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin13 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin14 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin15 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin16 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin17 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin18 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin19 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin20 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin21 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin22 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin23 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin24 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin25 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin26 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin27 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin28 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin29 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin30 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin31 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin32 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin33 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin34 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin35 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin36 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin37 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin38 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin39 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin40 in inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* FEEDBACK
* Cf is 1 pF, so the 18 GOhm pseudo-resistor across it sets the high-pass near 9 Hz and can carry
* the input well's leakage at ff_hot
xcf1 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf2 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf3 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf4 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrf inn fb ibf rst vdd vss cadbas_pr

* NON-INVERTING INPUT
* vcm reaches inp through a pseudo-resistor and a 1 pF low-pass, which filters the bias noise
xrc vcm inp ibc rst vdd vss cadbas_pr
xcc1 inp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcc3 inp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcc4 inp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* AMPLIFIER
* out and fb are one net in use; the stability benches break the loop between them
xota vdd vss inp inn out vbp vgp vbn0 cadbas_ota
xwells inp inn vss cadbas_ota_wells                      ; the OTA's input wells, sized from the drawn cell

* WIRE ESTIMATES
cwinn inn vss 10f
cwinp inp vss 5f

.ends cadbas_stage
