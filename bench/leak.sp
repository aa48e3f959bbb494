CADBAS net junction current into each summing node and each reference, read across its pseudo-resistor

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice

vdd vdd 0 {vdd}
iref vdd iref 50n
vclk clkd 0 {vdd}
rclk clkd clk 10k

* DETECTOR SOURCE
vdet det 0 dc {vdd/2}
rdet det in 100k
cdet in 0 5p

xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias
xs1 vdd 0 in s1 s1 vcm vcmr vbp vgp iref ib1 0 0 vdd cadbas_stage first=1
xs2 vdd 0 s1 out out vcm vcmr vbp vgp iref ib2 0 0 0 cadbas_stage
xavg vdd 0 out avg ib3 0 cadbas_avg
xsl vdd 0 out avg clk chip cadbas_slicer

* BUDGET
* Whatever net current the junctions put on a node must leave through its pseudo-resistor, so the
* voltage across the element is that current times its resistance. Held to 0.3 kT/q, it is the
* current budget of the element's linear range, and it counts the start-up switch's leakage and
* the slicer's load too.
.control
op
let vt = 8.617333e-5*(@rdet[temp] + 273.15)
let inn1 = (v(s1) - v(xs1.inn))/(0.3*vt)
let inn2 = (v(out) - v(xs2.inn))/(0.3*vt)
let ref1 = (v(vcm) - v(xs1.ref))/(0.3*vt)
let ref2 = (v(vcm) - v(xs2.ref))/(0.3*vt)
let leak_budget = abs(inn1)
foreach name inn1 inn2 ref1 ref2
  if abs($name) > leak_budget
    let leak_budget = abs($name)
  end
end
print inn1 inn2 ref1 ref2 leak_budget
.endc
.end
