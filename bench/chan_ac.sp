CADBAS channel gain and -3 dB points

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice

vdd vdd 0 {vdd}
iref vdd iref 50n
vclk clkd 0 {vdd}
rclk clkd clk 10k

* DETECTOR SOURCE
vdet det 0 dc {vdd/2} ac 1
rdet det in 100k
cdet in 0 5p

xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias
xs1 vdd 0 in s1 s1 vcm vcmr vbp vgp iref ib1 0 0 vdd cadbas_stage first=1
xs2 vdd 0 s1 out out vcm vcmr vbp vgp iref ib2 0 0 0 cadbas_stage
xavg vdd 0 out avg ib3 0 cadbas_avg
xsl vdd 0 out avg clk chip cadbas_slicer

.control
op
print v(s1) v(out) v(xs1.inn) v(xs2.inn) v(vcm) i(vdd)
ac dec 20 1m 1meg
let gain = vdb(out)
meas ac gain_1k_db find gain at=1k
let edge = gain - gain_1k_db + 3
meas ac f_low_hz when edge=0 rise=1
meas ac f_high_hz when edge=0 fall=last

* gain curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gain.txt vdb(out)
.endc
.end
