CADBAS whole circuit after a 10 ms carrier, then the preamble and 32 Manchester chips at 1 mV

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

vdd vdd 0 {vdd}
iref vdd iref 50n

* CLOCK
vclk clkd 0 pulse(0 {vdd} 62.5u 200n 200n 62.3u 125u)
rclk clkd clk 10k

* DETECTOR SOURCE
* The carrier rides on the detector's level from 3 ms to 13 ms, and the preamble starts at 23 ms.
* Its size and edge time are parameters, so that rows can run it stronger or switched faster.
.param carrier = 50m
.param carrier_edge = 20u
.include $ROOT/bench/overload_source.inc
vcar car det pwl(0 0 3m 0 {3m + carrier_edge} {carrier} 13m {carrier} {13m + carrier_edge} 0)
rdet car in 100k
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
tran 0.5u 43.2m 0 2u

* RECOVERY
* The level is the mean of out over the last ms before the carrier. Recovery is the last time
* before the preamble that out lies more than 10 mV from it, counted from the carrier's end,
* so 10 ms means out has not come back when the packet starts.
meas tran out_level avg v(xdut.out) from=2m to=3m
let out = v(xdut.out)
let away = (abs(out - out_level) gt 10m)*(time ge 13m)*(time lt 23m)
let recovery_ms = 1e3*vecmax(away*(time - 13m))
print recovery_ms

* LEVELS AT THE PACKET
meas tran out_packet find v(xdut.out) at=23m
meas tran avg_packet find v(xdut.avg) at=23m
let out_packet_mv = 1e3*(out_packet - out_level)
let avg_packet_mv = 1e3*(avg_packet - out_level)
print out_packet_mv avg_packet_mv

* EXCURSION UNDER THE CARRIER
meas tran out_high max v(xdut.out) from=3m to=23m
meas tran out_low min v(xdut.out) from=3m to=23m
meas tran avg_high max v(xdut.avg) from=3m to=23m
meas tran avg_low min v(xdut.avg) from=3m to=23m
let out_high_mv = 1e3*(out_high - out_level)
let out_low_mv = 1e3*(out_low - out_level)
let avg_high_mv = 1e3*(avg_high - out_level)
let avg_low_mv = 1e3*(avg_low - out_level)
print out_high_mv out_low_mv avg_high_mv avg_low_mv

wrdata overload.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end
