.subckt cadbas_stage vdd vss in out fb vcm vcmr vbp vgp vbn0 ib rst rl byp first=0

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
* 10 mV swing needs no symmetry. Stage 2's stays W/L 2, because wider elements leave the symmetry
* bound at ff_hot.
xcf1 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf2 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf3 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf4 fb inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrf inn fb ib g vdd vss rd cadbas_pr wp={first ? 8 : 4} lp={first ? 1 : 2} nfp={first ? 2 : 1} wr={first ? 240 : 60} nfr={first ? 30 : 15} wellarea={first ? 30 : 25} wellperim={first ? 22 : 20}

* REFERENCE
* The + input sits on its own reference, held on vcm through a balanced element into 11 pF, so
* the noise of vcm's source is filtered above about 4 Hz. vcm comes from iref and poly to vss,
* so the + inputs take little of a supply step. W/L 35 on a replica of W/L 308 gives 3.0 to 4.6
* GOhm over the corners. In reset a switch holds ref on vcm (REFERENCE START-UP). Besides these
* two, ref's only load is the + input's wells.
xrr vcm ref ibr gr vdd vss vss cadbas_pr wp=35 lp=1 nfp=7 wr=308 nfr=44 wellarea=80 wellperim=44
xcr1 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; six 1.8 pF units for the 11 pF of the 4 Hz corner
xcr2 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* REFERENCE ELEMENT BIAS
* self-cascode copy of the master for 2 nA, as the bias cell's element feeds
xbr1 qr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.12 l=5 nf=1 as=1.48 ad=1.48 ps=10.8 pd=10.8     ; 2 nA as xi1a of the bias cell
xbr2 ibr vbp qr vdd sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2.5 nf=2 as=2.97 ad=2.97 ps=21.6 pd=21.6 ; self-cascode top, 4x the squares of xbr1

* RESET GATE
* In reset the element amplifier's load is cut off (hold) and the element's gate is pulled to
* vga, one source-gate voltage below fb of a twin of an element unit at a sink current from ib.
* With fb at the low rail the twin carries nothing, the sink takes vga and g to vss, and the
* element conducts all it can from inn. Each stage also pulls to vgb, the same below vcmr,
* through a diode, so that vgb only pulls g down. byp shorts the diode, and the higher of the two
* levels then holds g, which stage 1 needs in the clip detector's reset: there a carrier holds s1
* at a rail, and an element that conducts fully follows the carrier and sends s1 to the other
* rail when it ends. Stage 1 takes rstb as byp, stage 2 vss. Stage 2's vga sink carries only
* about 7 pA and its vgb sink 26 pA, so that near the operating point its twins drop only about
* 0.1 V at tt and 0.2 V at ss_cold and hold the element weakly. With 0.1 nA sinks it was held
* strongly there, and its release left out moving when the first preamble chips arrived.
xgra fb vga vga fb sky130_fd_pr__pfet_01v8_lvt w={first ? 8 : 4} l={first ? 1 : 2} nf={first ? 2 : 1} as={first ? 2.32 : 1.16} ad={first ? 2.32 : 1.16} ps={first ? 17.2 : 8.58} pd={first ? 17.2 : 8.58} ; one element unit, its well on its source
xgrb vcmr vgb vgb vcmr sky130_fd_pr__pfet_01v8_lvt w={first ? 8 : 4} l={first ? 1 : 2} nf={first ? 2 : 1} as={first ? 2.32 : 1.16} ad={first ? 2.32 : 1.16} ps={first ? 17.2 : 8.58} pd={first ? 17.2 : 8.58} ; as xgra, on vcmr, the copy of vcm that no reference uses
xgrwa vss fb sky130_fd_pr__model__parasitic__diode_pd2nw area={first ? 30 : 25} perim={first ? 22 : 20} ; well of xgra, as the element's
xgrwb vss vcmr sky130_fd_pr__model__parasitic__diode_pd2nw area={first ? 30 : 25} perim={first ? 22 : 20} ; well of xgrb
xgsa vga ib gs vss sky130_fd_pr__nfet_01v8 w={first ? 0.84 : 0.42} l={first ? 2 : 16} as={first ? 0.24 : 0.12} ad={first ? 0.24 : 0.12} ps={first ? 2.26 : 1.42} pd={first ? 2.26 : 1.42} ; of the element mirror's 8 squares at 2 nA, 0.1 nA in stage 1 and 7 pA in stage 2
xgsb vgb ib gs vss sky130_fd_pr__nfet_01v8 w={first ? 2.4 : 0.42} l={first ? 2 : 4} as={first ? 0.7 : 0.12} ad={first ? 0.7 : 0.12} ps={first ? 5.4 : 1.42} pd={first ? 5.4 : 1.42} ; 0.3 nA in stage 1 and 26 pA in stage 2, so vgb lies below vga
xgsw gs rd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset switch of both sinks
xswa g rd vga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; low threshold and wide, so it passes vga within mV at ss_cold
xswp g rdb vga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; passes vga when it is high, where xswa has no drive; standard threshold for its leakage when off
xswb g rd cb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as xswa
xclb cb vgb vgb cb sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode from g to vgb, small, as it carries at most the twin sink's current
xbyp cb byp vgb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; shorts the diode, as xswb

* HIGH-RAIL PULL
* With fb at the high rail the twin from fb carries no more than the sinks take, so it holds g only
* one small source-gate drop below fb (about 55 mV at tt and 70 C in stage 2 on the circuit of
* commit b7baeef, before what follows), and the element then carries no more than the sinks either.
* A detector from fb with its gate on vgb carries a current that grows e-fold for each n kT/q that
* fb lies above vcmr, and a mirror sinks that current from vga. With fb at the high rail it took 1.9
* to 6.6 nA, so g falls well below fb and the element conducts from fb, as it does from inn with fb
* at the low rail. Near the operating point stage 2's took 1.3 pA at ss_cold, 13 pA at tt and 225 pA
* at ff_hot; at tt and ff_hot that is more than its W/L ratio to the vgb twin alone would give (a
* fifth of 26 pA), and at ff_hot it is its leakage, while the twin's own leakage keeps g only 4 mV
* below fb there. These currents are from a copy of the start-up deck with a probe on the mirror, on
* the circuit of commit 4e06c4c (Design failures, "Start-up at 70 C"). byp turns the detector off,
* as stage 1 needs in the clip detector's reset.
xhe he byp fb fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; enable, off with byp high; low threshold, as it passes fb at 0.45 V with byp on vss
xhd hd vgb he fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; detector, a fifth of the W/L of stage 2's vgb twin; it shares xgra's well
xhw vss fb sky130_fd_pr__model__parasitic__diode_pd2nw area=3 perim=7 ; the well that xhe and xhd add to xgra's: their 2.4 by 0.42 um strip with 0.18 um of enclosure, 2.76 by 0.78 um, so 2.2 um2 rounded up and 7.1 um to the nearest um
xhm hd hd gs vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; mirror input, on the switched sink node, so it acts only in reset
xhc vga hd gs vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 1:1 copy on vga; standard threshold and long, for little leakage when the detector is off

* RESET DELAY
* The stage's own reset follows rl, which is rst or the clip detector's reset, and ends after rl
* falls, as rd ramps down on 5.5 pF (stage 1 lets go about 0.8 ms later at tt). The reference
* switches open with rst itself, while both loops still follow their + inputs.
xdup rd rlb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; narrow and long, so its leakage at ff_hot is a fifth of the sink
xdsink rd vbn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 0.12 of the reference's 8 squares at 50 nA
xcd1 rd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; three 1.8 pF units set the ramp with the sink
xcd2 rd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 rd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RESET INVERTERS
xinp rlb rl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum size, standard threshold for fA when off; rl is static
xinn rlb rl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xinp
xidp rdb rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; low threshold, so it still switches on the slow ramp at ss_cold
xidn rdb rd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xidp

* REFERENCE START-UP
* While rst is high a switch holds ref on vcm, so that the 11 pF reference is charged from a cold
* supply. The element's gate is not pulled down for this: its junctions on its well would then
* draw vcm 25 mV low at 70 C, and the gate's rise at release would lift the reference by mV. The
* element stays biased throughout, and opening the switch puts only its overlap charge on ref,
* 0.1 to 0.3 mV down over the three corners.
xrs ref rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low threshold and W/L 16, so it settles ref within 0.1 mV at ss_cold with 0.28 V of drive; off, it has no voltage across it

* AMPLIFIER
* out and fb are one net in use; the stability benches break the loop between them.
xota vdd vss ref inn out vbp vgp vbn0 cadbas_ota
xwells ref inn vss cadbas_ota_wells                      ; the OTA's input wells, sized from the drawn cell

* WIRE ESTIMATES
cwinn inn vss 10f

.ends cadbas_stage
