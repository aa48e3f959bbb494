Balanced pseudo-resistor I-V around vcm

vdd vdd 0 {vdd}
iref vdd iref 50n
xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias

* STAGE ELEMENT AND AVERAGER, EACH ON THE BIAS OUTPUT IT HAS IN USE
* The averager cell itself is swept from its input, with its output on a copy of vcm;
* its hold capacitor carries no current at DC.
ecm a 0 vcm 0 1
vsweep b a 0
vstage b bstage 0
vavg b bavg 0
xpr a bstage ib1 gstage vdd 0 0 cadbas_pr
xavg vdd 0 bavg a ib3 0 cadbas_avg

* SWEEP
.dc vsweep -0.1 0.1 0.002

* CURRENT FROM b INTO EACH ELEMENT
.meas dc ineg find i(vstage) at=-0.1
.meas dc ipos find i(vstage) at=0.1
.meas dc ilow find i(vstage) at=-0.004
.meas dc ihigh find i(vstage) at=0.004
.meas dc vzero when i(vstage)=0
.meas dc aneg find i(vavg) at=-0.1
.meas dc apos find i(vavg) at=0.1

* FIGURES
.meas dc pr_symmetry param='max(abs(ipos),abs(ineg))/min(abs(ipos),abs(ineg))'
.meas dc pr_avg_symmetry param='max(abs(apos),abs(aneg))/min(abs(apos),abs(aneg))'
.meas dc pr_r_gohm param='0.008/(ihigh-ilow)/1e9'
.meas dc pr_offset_mv param='abs(vzero)*1e3'

.end
