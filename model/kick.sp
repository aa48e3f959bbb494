CADBAS whole circuit over six chips at 1 mV for the slicer's kick

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

vdd vdd 0 {vdd}
iref vdd iref 50n

* CLOCK
* 8 kHz through 10 kOhm, falling edges at 125 us and every 125 us after
vclk clkd 0 pulse(0 {vdd} 62.5u 200n 200n 62.3u 125u)
rclk clkd clk 10k

* DETECTOR SOURCE
* Chips 101010 from 1 ms, 1 mV above a 0.3 V carrier-off level with 20 us edges
vdet det 0 pwl(0 0.3 1m 0.3 1.02m 0.301 1.5m 0.301 1.52m 0.3 2m 0.3 2.02m 0.301 2.5m 0.301
+ 2.52m 0.3 3m 0.3 3.02m 0.301 3.5m 0.301 3.52m 0.3)
rdet det in 100k
cdet in 0 5p

vrst rstd 0 0
rrst rstd rst 10k

xdut vdd 0 in iref clk rst chip cadbas
cchip chip 0 5f

* TIME-STEP MARKS
* At the falling clock edge nearest each chip's centre, the one decision of the chip that the judge
* reads
.param marks_from = 1.25m
.param marks_period = 500u
.include $ROOT/bench/chips_steps.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
tran 0.5u 4.2m 0 2u
wrdata kick.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end

