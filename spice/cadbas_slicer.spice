.subckt cadbas_slicer vdd vss inp inn clk chip

* TAIL SWITCH
* Clock low is evaluate. L = 1 um keeps the off-state leakage at about 6 nA at ff_hot, where
* the minimum length leaks about 0.35 uA straight into the reset devices.
xtail tail clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ full-supply drive, sized for leakage

* INPUT ISOLATION
* Equal series resistance and local capacitance at both inputs make the pair's kick common mode
* at the decision. It reaches out and avg only afterwards, through the resistors, and has
* settled before the next edge. The resistors carry no DC current. Note that the kit's model
* of this resistor is noiseless in ngspice, and its kT/C of about 50 uV at the gates is left out.
xrp1 inp rp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5     ; 0.5 MOhm, four give 3 to 4 us with the gates
xrp2 rp1 rp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5     ; as xrp1
xrp3 rp2 rp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5     ; as xrp1
xrp4 rp3 gatep vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5   ; as xrp1
xrn1 inn rn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5     ; matched to xrp1
xrn2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5     ; matched to xrp2
xrn3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5     ; matched to xrp3
xrn4 rn3 gaten vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5   ; matched to xrp4
xcp1 gatep vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; four units, 1 pF, keep the kick on out - avg under 2 mV
xcp2 gatep vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; as xcp1
xcp3 gatep vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; as xcp1
xcp4 gatep vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; as xcp1
xcn1 gaten vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; matched to xcp1
xcn2 gaten vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; matched to xcp2
xcn3 gaten vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; matched to xcp3
xcn4 gaten vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11           ; matched to xcp4

* INPUT PAIR
xpa da gatep tail vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.5 nf=40
+ ad=40.6 as=42.63 pd=291.6 ps=306.18                 $ 140 um2 for 1.7 mV sigma, W/L 560 for drive at ss_cold
xpb db gaten tail vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.5 nf=40
+ ad=40.6 as=42.63 pd=291.6 ps=306.18                 $ matched to xpa

* NEUTRALISATION
* Copies of the pair with source and drain on clk take back the charge that the pair's channel
* gives its gate, so the hold on avg keeps no step through evaluate. Being the same device in the
* opposite phase, they follow the pair over the corners. They add 0.3 to 1.4 pF to clk.
xda clk gatep clk vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.5 nf=40
+ ad=40.6 as=42.63 pd=291.6 ps=306.18                 $ same size as xpa, for the same channel charge
xdb clk gaten clk vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.5 nf=40
+ ad=40.6 as=42.63 pd=291.6 ps=306.18                 $ matched to xda

* REGENERATIVE LATCH
xla outn outp da vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58                 $ 5 um2 for matching, long for low leakage
xlb outp outn db vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58                 $ matched to xla
xna outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ 1.5 um2, its offset is divided by the pair gain
xnb outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ matched to xna

* RESET LOW
xra da clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ standard threshold for low leakage while evaluating
xrb db clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ matched to xra
xrn outn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as xra
xrp outp clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ matched to xrn

* WIRE LOAD ESTIMATE
cwa da vss 5f
cwb db vss 5f
cwn outn vss 3f
cwp outp vss 3f

* SR LATCH
* Two NOR gates, set by outp and reset by outn, so the decision holds while both are low in
* reset. Standard-threshold nMOS put the gate threshold above the losing output's bump.
xsp1 sa outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ drives only chip, long for low leakage
xsp2 chip chipb sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as xsp1
xsn1 chip outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ W/L 4 flips chip within the evaluate phase at ss_cold under mismatch
xsn2 chip chipb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum size

xqp1 sb outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ mirror of xsp1, equal load on outp and outn
xqp2 chipb chip sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as xsp2
xqn1 chipb outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ as xsn1
xqn2 chipb chip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum size

.ends cadbas_slicer
