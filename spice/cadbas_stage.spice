.subckt cadbas_stage vdd vss in out fb vcm vbp vgp vbn0 ib rst first=0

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
* Cf is 1 pF, so the 21 GOhm pseudo-resistor across it sets the high-pass near 8 Hz and can carry
* the input well's leakage at ff_hot. Stage 1's element (first=1) is W/L 8 at about 8 GOhm: its
* 10 mV swing needs no symmetry, and it carries 200 pA in reset at ss_cold, where stage 2's
* W/L 2 element carries 50 pA, so stage 1 settles first and hands stage 2 a still input.
xcf1 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf2 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf3 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf4 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrf inn fb ib rst vdd vss cadbas_pr wp={first ? 8 : 4} lp={first ? 1 : 2} nfp={first ? 2 : 1} wr={first ? 240 : 60} nfr={first ? 30 : 15} wellarea={first ? 30 : 25} wellperim={first ? 22 : 20}

* AMPLIFIER
* out and fb are one net in use; the stability benches break the loop between them. The +
* input sits on vcm itself. A pseudo-resistor and low-pass there would take the release kick of
* its own element onto a 1 pF node, which the stage amplifies by 11.
xota vdd vss vcm inn out vbp vgp vbn0 cadbas_ota
xwells vcm inn vss cadbas_ota_wells                      ; the OTA's input wells, sized from the drawn cell

* WIRE ESTIMATES
cwinn inn vss 10f

.ends cadbas_stage
