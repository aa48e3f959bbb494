.subckt cadbas_pra a b ib g vdd vss wp=4 lp=2 nfp=1 wr=60 lr=1 nfr=15 wellarea=25 wellperim=20

* ELEMENT
* The averager keeps the pair's well on its shared source. With the well on g, as in the stage
* element, the averager's threshold shifted by 13 to 16 mV (avg_sq), because the pair's source
* node pumps charge into out at each input edge.
xpa a g s s sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={nfp} as={0.29*wp} ad={0.29*wp} ps={0.58*nfp+2*wp} pd={0.58*nfp+2*wp}
xpb b g s s sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={nfp} as={0.29*wp} ad={0.29*wp} ps={0.58*nfp+2*wp} pd={0.58*nfp+2*wp} ; twin of xpa
xwell vss s sky130_fd_pr__model__parasitic__diode_pd2nw area={wellarea} perim={wellperim} ; shared well of the pair

* REPLICA
* The replica carries a tenth of ib, so the pair's saturation current is set by ib and a
* width ratio, which allows for the replica's shorter length.
xrep vss g x x sky130_fd_pr__pfet_01v8_lvt w={wr} l={lr} nf={nfr} as={0.29*wr} ad={0.29*wr} ps={0.58*nfr+2*wr} pd={0.58*nfr+2*wr} ; sets the pair's source-gate voltage
xrepwell vss x sky130_fd_pr__model__parasitic__diode_pd2nw area={1.5*wr*lr+20} perim={2*wr/nfr+4*lr*nfr+20}

* BIAS MIRRORS
* Standard-threshold nFETs here, because low-threshold ones of this size leak more
* than their share of ib at ff_hot.
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 as=2.32 ad=4.64 ps=17.2 pd=34.3 ; holds ib below 0.35 V at ss_cold
xtail t ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 as=0.93 ad=0.93 ps=7 pd=7 ; 0.2 nA amplifier tail
xsink q ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=5.2 pd=5.2 ; 0.1 nA for the pFET mirror
xfeed1 q q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; narrow and long so its leakage at ff_hot stays far below 0.1 nA
xfeed2 x q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; replica current, twin of xfeed1

* SOURCE COPY AMPLIFIER
* Holds the replica source x on the shared source s. Its input at s is a gate, so the
* element carries no bias current. The load is a current source rather than a mirror,
* which keeps the input range clear of a diode drop from vdd at ss_cold.
xin1 vdd s t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; wide so the tail stays above 0.05 V at ss_cold
xin2 g x t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; twin of xin1
xload g q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; half the tail, so x settles on s

.ends cadbas_pra
