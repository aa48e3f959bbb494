CADBAS whole circuit slicing the preamble and 32 Manchester chips at 50 mV

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

vdd vdd 0 {vdd}
iref vdd iref 50n

* CLOCK
vclk clkd 0 pulse(0 {vdd} 62.5u 200n 200n 62.3u 125u)
rclk clkd clk 10k

* DETECTOR SOURCE
* The include holds both levels of the range benches. Only vdet50 drives the channel here, and
* vdet10 stands alone on det10 with the same breakpoints.
.include $ROOT/bench/range_source.inc
rdet det50 in 100k
cdet in 0 5p

* RESET
vrst rstd 0 0
rrst rstd rst 10k

xdut vdd 0 in iref clk rst chip cadbas
cchip chip 0 5f

* INTEGRATION
* Gear's second-order rule, with ngspice's own step control. With the trapezoidal rule the
* StrongARM latch needed breakpoints after every judged clock edge, or it resolved some decisions
* the wrong way (12 of 32 chips at ff_hot without them). With Gear's rule and no breakpoints every
* bench decided as with them at the three corners, in under half the time points, except one
* start-up mismatch sample whose chip had 1.3 to 2.1 mV of margin (Design failures, "Gear's rule
* in place of step marks").
.option method=gear

* OPERATING POINT
* Source stepping alone. gmin stepping failed at every operating point of this circuit tried,
* and in two mismatch samples at tt it drove a poly resistor's body model out of range on the
* way, which voids the run although source stepping then finds the operating point.
.option gminsteps=0

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
tran 0.5u 23.2m 0 2u

* SWING AT OUT
meas tran out_high_50 max v(xdut.out) from=3m to=23m
meas tran out_low_50 min v(xdut.out) from=3m to=23m
let swing_50mv = 1e3*(out_high_50 - out_low_50)
print swing_50mv

wrdata range_50mv.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end
