CADBAS stage 1 loop gain, Tian's method

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice

vdd vdd 0 {vdd}
iref vdd iref 50n
vclk clkd 0 {vdd}
rclk clkd clk 10k

* RESET
* reset = 1 holds rst high, as in the first 9 ms after the supply
.param reset = 0
vrst rst 0 {reset*vdd}
vrstb rstb 0 {(1 - reset)*vdd}

* DETECTOR SOURCE
vdet det 0 dc {vdd/2}
rdet det in 100k
cdet in 0 5p

xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias
xs1 vdd 0 in drv x vcm vcmr vbp vgp iref ib1 rst rst rstb cadbas_stage first=1
xs2 vdd 0 x out out vcm vcmr vbp vgp iref ib2 rst rst 0 cadbas_stage
xavg vdd 0 out avg ib3 rst cadbas_avg
xsl vdd 0 out avg clk chip cadbas_slicer

* PROBE AT THE OTA OUTPUT
vprobe x drv dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 10meg
wrdata run1.txt v(x) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 10meg
wrdata run2.txt v(x) i(vprobe)
.endc
.end
