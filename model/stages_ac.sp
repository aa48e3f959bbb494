CADBAS stage gains and -3 dB points for the channel model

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
ac dec 40 1m 1meg

* CHANNEL
let gain = vdb(out)
meas ac gain_1k_db find gain at=1k
let edge = gain - gain_1k_db + 3
meas ac f_low_hz when edge=0 rise=1
meas ac f_high_hz when edge=0 fall=last

* STAGE 1, FROM THE DETECTOR SOURCE
let gain1 = vdb(s1)
meas ac gain1_1k_db find gain1 at=1k
let edge1 = gain1 - gain1_1k_db + 3
meas ac f_low1_hz when edge1=0 rise=1
meas ac f_high1_hz when edge1=0 fall=last

* STAGE 2
let gain2 = vdb(out) - vdb(s1)
meas ac gain2_1k_db find gain2 at=1k
let edge2 = gain2 - gain2_1k_db + 3
meas ac f_low2_hz when edge2=0 rise=1
meas ac f_high2_hz when edge2=0 fall=last
.endc
.end

