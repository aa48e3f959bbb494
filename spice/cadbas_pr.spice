.subckt cadbas_pr a b ib g vdd vss hold wp=4 lp=2 nfp=1 wr=60 lr=1 nfr=15 wellarea=25 wellperim=20

* ELEMENT
* Each side is two unit devices in series, and every well in the cell is on g. At ff and 70 C
* stage 2's unit leaks 0.8 nA with its gate on its source, so the gate must sit 0.23 V above s,
* beyond vdd at 0.54 V once s rises 0.1 V. With the well on g the body bias is reverse at ff and
* forward at ss_cold, and the series pair lets the replica run at twice the density, which
* together keep g within the amplifier's range at every corner. At ff the junctions on g feed a,
* b and s, which puts the zero-current point at 4.5 mV at ff_hot (pr_iv).
xpa1 a g ma g sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={nfp} as={0.29*wp} ad={0.29*wp} ps={0.58*nfp+2*wp} pd={0.58*nfp+2*wp} ; the instance's unit, two in series give a side half its W/L
xpa2 ma g s g sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={nfp} as={0.29*wp} ad={0.29*wp} ps={0.58*nfp+2*wp} pd={0.58*nfp+2*wp} ; second unit of side a
xpb1 b g mb g sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={nfp} as={0.29*wp} ad={0.29*wp} ps={0.58*nfp+2*wp} pd={0.58*nfp+2*wp} ; twin of xpa1
xpb2 mb g s g sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={nfp} as={0.29*wp} ad={0.29*wp} ps={0.58*nfp+2*wp} pd={0.58*nfp+2*wp} ; twin of xpa2
xwell vss g sky130_fd_pr__model__parasitic__diode_pd2nw area={2*wellarea} perim={1.5*wellperim} ; shared well of the four units, the one-pair well doubled along one side

* REPLICA
* The replica carries a fifth of ib against the series pair's doubled length, so the pair's
* saturation current is still set by ib and a width ratio, which allows for the replica's shorter
* length. Stage 2's and the averager's replicas have their pair's finger width, stage 1's twice it.
xrep vss g x g sky130_fd_pr__pfet_01v8_lvt w={wr} l={lr} nf={nfr} as={0.29*wr} ad={0.29*wr} ps={0.58*nfr+2*wr} pd={0.58*nfr+2*wr} ; sets the pair's gate above s
xrepwell vss g sky130_fd_pr__model__parasitic__diode_pd2nw area={1.5*wr*lr+20} perim={2*wr/nfr+4*lr*nfr+20}

* BIAS MIRRORS
* Standard-threshold nFETs here, because low-threshold ones of this size leak more
* than their share of ib at ff_hot.
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 as=2.32 ad=4.64 ps=17.2 pd=34.3 ; holds ib below 0.35 V at ss_cold
xtail t ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 as=0.93 ad=0.93 ps=7 pd=7 ; amplifier tail, a fifth of ib
xsinka q ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=5.2 pd=5.2 ; a tenth of ib for the pFET mirror
xsinkb q ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=5.2 pd=5.2 ; twin of xsinka, for the replica's doubled current
xfeed1a q q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; narrow and long, so it leaks 20 pA at ff_hot against its 0.2 nA
xfeed1b q q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; twin of xfeed1a
xfeed2a x q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; replica current, twin of xfeed1a
xfeed2b x q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; twin of xfeed1a

* SOURCE COPY AMPLIFIER
* Holds the replica source x on the shared source s. Its input at s is a gate, so the
* element carries no bias current. The load is a current source rather than a mirror,
* which keeps the input range clear of a diode drop from vdd at ss_cold.
* While hold is high the load is cut off, so that a reset network that pulls g down does not
* have to overcome it. Against the 0.2 nA load a weaker reset sink left g a diode drop above vss.
xin1 vdd s t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; wide so the tail stays above 0.05 V at ss_cold
xin2 g x t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; twin of xin1
xload g q lh vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; one feed unit, half the tail, so x settles on s
xhold lh hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; low threshold, so it passes the load at 0.54 V; long for its leakage when off

* WIRE ESTIMATE
* lh floats in reset, between the open switch and the load. Without a wire load there an
* overload run at ss_cold jumped to a false solution with avg at 15 V (Design failures, "Stage 2
* held at its low rail").
cwlh lh vdd 1f

.ends cadbas_pr
