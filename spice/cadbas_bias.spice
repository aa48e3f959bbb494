.subckt cadbas_bias vdd vss iref vcm vcmr vbp vgp ib1 ib2 ib3

* JUNCTIONS
* as/ad are 0.29 um strips on each finger, ps/pd the strip edges

* REFERENCE
* self-cascode nMOS diode for the 50 nA sunk at iref; iref is vbn0 of the OTAs
xn0a n0 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.6 pd=16.6    ; 8 squares keep vgs near 0.39 V at ss_cold
xn0b iref iref n0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 as=4.64 ad=4.64 ps=33.2 pd=33.2 ; 4x the squares of the lower device for about 70 mV across it

* PMOS MASTER
* the 50 nA copy below sets vbp, the gate of every pMOS source in the IP
xn1a n1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.6 pd=16.6    ; copy of xn0a
xn1b vbp iref n1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 as=4.64 ad=4.64 ps=33.2 pd=33.2 ; copy of xn0b
xp0a p0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 as=18.6 ad=18.6 ps=133 pd=133     ; 32 squares at 50 nA leave vbp above 0.1 V at ss_cold
xp0b vbp vbp p0 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 as=37.1 ad=37.1 ps=265 pd=265    ; 4x the squares of xp0a
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                ; decap against clock kick on the shared gate

* COMMON-MODE MASTER
* vcm moves by about 7 mV for each mV on its sources' gate, so they have a master of their own.
* On vbp the OTAs' large pFET gates carried stage 2's output onto vcm, which the references
* follow while rst is high, and stage 2's loop with rst high lost its gain margin at tt.
xn5a n5 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; a quarter of xn1a, the reference's lengths so the copy tracks it
xn5b vbq iref n5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; a quarter of xn1b
xp5a p5 vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 as=4.64 ad=4.64 ps=33.2 pd=33.2 ; a quarter of xp0a
xp5b vbq vbq p5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 as=9.28 ad=9.28 ps=66.4 pd=66.4 ; a quarter of xp0b
xcbq vbq vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; holds the sources' gate with vdd

* COMMON-MODE LEVEL
* vcm is a copy of iref into poly to vss, so the stage references and the replica follow vdd
* only through the copy's output conductance (0.12 V/V at ss_cold). The copy carries 34 nA at tt, 29 nA at ss_cold and 41 nA at ff_hot, against the poly's
* res corners, so vcm stays between 252 and 260 mV (op). The replica's current leaves through the
* same string, which is sized for the net. Note that the kit's xhigh_po has no temperature
* coefficient in ngspice.
xq0a q0 vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51.2 l=2 nf=4 as=14.8 ad=14.8 ps=110 pd=110 ; 3.2x xp5a's squares
xq0b vcm vbq q0 vdd sky130_fd_pr__pfet_01v8_lvt w=102.4 l=1 nf=8 as=29.7 ad=29.7 ps=215 pd=215 ; self-cascode top, 4x the squares of xq0a
xrv1 vcm rv1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131 ; 0.97 MOhm a segment at tt, eight in series
xrv2 rv1 rv2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrv3 rv2 rv3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrv4 rv3 rv4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrv5 rv4 rv5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrv6 rv5 rv6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrv7 rv6 rv7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrv8 rv7 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xcv0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; decap to vss only, so a supply step does not reach vcm
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* RESET LEVEL
* vcmr is a second copy of vcm for the stages' reset twins alone. On vcm the twins let each
* stage's element gate move the references while rst is high, and both stages' phase margins in
* reset fell to 46 degrees at ff_hot.
xq1a q1r vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51.2 l=2 nf=4 as=14.8 ad=14.8 ps=110 pd=110 ; as xq0a
xq1b vcmr vbq q1r vdd sky130_fd_pr__pfet_01v8_lvt w=102.4 l=1 nf=8 as=29.7 ad=29.7 ps=215 pd=215 ; as xq0b
xrr1 vcmr rr1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131 ; as xrv1 to xrv8
xrr2 rr1 rr2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrr3 rr2 rr3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrr4 rr3 rr4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrr5 rr4 rr5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrr6 rr5 rr6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrr7 rr6 rr7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xrr8 rr7 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xcr0 vcmr vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; decap

* PAIR GATE REPLICA
* an input unit with its well and source on vcm carries 1.2x the pair's current density, so the
* OTA tails settle a few mV below their wells (6 mV at ff_hot). At ss_cold the sink runs out of
* headroom and vgp rests near vss, which is where the pair is sized to work.
xr0 vgr vgr vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.64 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 0.66 squares at 1.2 nA against 80 squares a unit at 125 nA
xdr vss vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14                         ; well of xr0, 4 um by 3 um
xn2 vgr iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 1.4 nA for xr0 and 0.2 nA from xn3

* gate filter
* The pair's gate-to-well capacitance would put any step of vgr onto the summing nodes, so vgp is
* vgr through a low-pass of about 130 Hz to vss.
* xn3 holds xn4's gate a fixed step above vgr, so xn4 conducts as about 0.5 GOhm at every
* corner. Below vgr, as at power-up, xn4 turns on exponentially from the vgp side. Above vgr it
* only carries its bias current, so the filter capacitor is large: the pair gates lift vgp by
* 40 mV during a fast supply ramp at ss_cold, and vgp is back within 1 mV of vgr 7 ms later.
xi4a q4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58      ; 0.2 nA, wide enough to track the master at every corner
xi4b vgg vbp q4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       ; self-cascode top, 4x the squares of xi4a
xn3 vgg vgg vgr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58     ; sets xn4's gate step
xn4 vgr vgg vgp vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=2 nf=1 as=0.75 ad=0.75 ps=5.78 pd=5.78     ; xn3's length, so the ratio holds over the corners
xcgp1 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                               ; filter capacitor, 2 pF in eight units
xcgp2 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcgp3 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcgp4 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcgp5 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcgp6 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcgp7 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcgp8 vgp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* PSEUDO-RESISTOR BIAS
* self-cascode copies of the master, so the elements keep their resistance at every corner;
* ib1 and ib2 feed the stage elements with 2 nA each, ib3 the averager
xi1a q1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.12 l=5 nf=1 as=1.48 ad=1.48 ps=10.8 pd=10.8       ; 2 nA sets 21 GOhm, which carries the input well leakage at ff_hot
xi1b ib1 vbp q1 vdd sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2.5 nf=2 as=2.97 ad=2.97 ps=21.6 pd=21.6   ; self-cascode top, 4x the squares of xi1a
xi2a q2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.12 l=5 nf=1 as=1.48 ad=1.48 ps=10.8 pd=10.8       ; as xi1a
xi2b ib2 vbp q2 vdd sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2.5 nf=2 as=2.97 ad=2.97 ps=21.6 pd=21.6   ; as xi1b
xi3a q3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.45 l=5 nf=1 as=0.71 ad=0.71 ps=5.48 pd=5.48       ; sets the averager's time constant, which is longest at ss_cold, where its amplifier has least headroom below vcm (avg_sq)
xi3b ib3 vbp q3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.9 l=2.5 nf=1 as=1.42 ad=1.42 ps=10.38 pd=10.38       ; self-cascode top, 4x the squares of xi3a

.ends cadbas_bias
