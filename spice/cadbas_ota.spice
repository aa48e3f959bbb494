.subckt cadbas_ota vdd vss inp inn out vbp vgp vbn0

* JUNCTIONS
* as/ad and ps/pd are those of the layout, where every contact strip is 0.29 um wide and each
* strip's perimeter includes its gate edges, as Magic extracts it. Sources are on the outer strips
* and every second one. The pair so has its drains on the two inner strips, because at ff_hot the
* drain sidewall, reverse biased by 0.25 V, leaks into the input well while the source junction
* sits near zero bias.

* TAIL
* 0.5 uA from the pMOS master; the tail is drawn at half the master's lengths to save area, and
* short devices carry about 1.4 times their squares' share, so 7 squares-units make 10
xm5a t5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=1 nf=28 as=34.8 ad=32.48 ps=248.7 pd=232.1         ; 7x the squares of xp0a
xm5b tail vbp t5 vdd sky130_fd_pr__pfet_01v8_lvt w=448 l=0.5 nf=56 as=67.28 ad=64.96 ps=480.8 pd=464.2     ; 7x the squares of xp0b

* INPUT PAIR
* bulk-driven: each unit is in its own n-well, which is the input node; the gates sit on vgp from
* the bias replica, so the tail rests a few mV below the wells when hot. Two units a side keep the
* well and junction leakage at ff_hot within what the feedback pseudo-resistor carries.
xm1a fa vgp tail inn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 ; 80 squares at 125 nA, works with the gate at vss at ss_cold
xm1b fa vgp tail inn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 ; unit 2 of the inn side
xm2a fb vgp tail inp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 ; inp side, unit 1
xm2b fb vgp tail inp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 ; unit 2

* FOLDING MIRROR
* self-cascode nMOS pair; the pair currents enter at the inner nodes fa and fb, which sit 55 to
* 75 mV above vss (op), so the pair keeps its drain headroom at 0.54 V
xm3a fa o1x vss vss sky130_fd_pr__nfet_01v8_lvt w=112 l=2 nf=4 as=24.36 ad=16.24 ps=169.7 pd=113.2     ; 7 reference units, 350 nA
xm3b o1x o1x fa vss sky130_fd_pr__nfet_01v8_lvt w=224 l=1 nf=8 as=40.6 ad=32.48 ps=282.9 pd=226.3  ; cascode of the diode side, 4x the squares of xm3a
xm4a fb o1x vss vss sky130_fd_pr__nfet_01v8_lvt w=112 l=2 nf=4 as=24.36 ad=16.24 ps=169.7 pd=113.2     ; matches xm3a
xm4b o1 o1x fb vss sky130_fd_pr__nfet_01v8_lvt w=224 l=1 nf=8 as=40.6 ad=32.48 ps=282.9 pd=226.3   ; matches xm3b; its source fb takes C2

* FOLDING SOURCES
* The two sources are equal and so is their load, so a supply step moves both alike and the
* mirror cancels it. A third unit on o1 for a compensation branch came to the input as the
* difference of their output conductances, which held the supply rejection at ss_cold near 30 dB.
xm8a p8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8 as=23.2 ad=18.56 ps=162.9 pd=130.3       ; 2 master units, 100 nA
xm8b o1x vbp p8 vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=16 as=41.76 ad=37.12 ps=293.2 pd=260.6 ; self-cascode top, 4x the squares of the lower half
xm9a p9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8 as=23.2 ad=18.56 ps=162.9 pd=130.3       ; matches xm8a
xm9b o1 vbp p9 vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=16 as=41.76 ad=37.12 ps=293.2 pd=260.6  ; matches xm8b

* COMPENSATION
* C2 runs from out to fb, the source of the output-side cascode, so its current reaches o1
* without a branch of its own. vbn0 stays in the port list but no device uses it.
xc2 out fb sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                  ; C2, four units for 1 pF
xc2b out fb sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                 ; second unit of C2
xc2c out fb sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                 ; third unit of C2
xc2d out fb sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                 ; fourth unit of C2

* SECOND STAGE
* The wide top device brings o1 to within 2 to 3.5 mV of o1x, so the two folding sources see
* nearly equal source-drain voltages. At ss_cold they sit near the edge of saturation, where the
* 9 mV that a 128 um top device left made their output conductances differ by 14 %, against 5 %.
xm6a n6 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=4 as=13.92 ad=9.28 ps=97.74 pd=65.16     ; 4 reference units, 200 nA
xm6b out o1 n6 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=16 as=41.76 ad=37.12 ps=293.2 pd=260.6 ; self-cascode top, 8x the squares of xm6a
xm7a p7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=16 as=41.76 ad=37.12 ps=293.2 pd=260.6     ; 4 master units, 200 nA
xm7b out vbp p7 vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=1 nf=32 as=78.88 ad=74.24 ps=553.9 pd=521.3 ; self-cascode top, 4x the squares of the lower half

.ends cadbas_ota
