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
tran 0.5u 4.2m 0 2u
wrdata kick.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end

