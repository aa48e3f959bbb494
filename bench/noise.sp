CADBAS input-referred noise, 200 Hz to 4 kHz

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

* The slicer is held in reset by clk high, and its clocked noise is not in this estimate.
.control
op
noise v(out) vdet dec 20 200 4k 1
setplot noise2
* ngspice integrates to V rms, not V^2
let vn_uv = inoise_total*1e6
print vn_uv

* each device's share, integrated and referred to the output, for the datasheet
set wr_vecnames
wrdata shares.txt all

* input-referred density for the datasheet
setplot noise1
set wr_singlescale
wrdata inoise.txt inoise_spectrum
.endc
.end
