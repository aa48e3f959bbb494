CADBAS start-up from a cold supply, then the preamble at 10 ms and 32 Manchester chips at 1 mV

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

* SUPPLY AND REFERENCE FROM 0 V
* Both ramp in 10 us, and the operating point at t = 0 finds every node at 0 V.
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 50n)

* RESET
* Held high by the controller for 7.5 ms after the supply, released with a 200 ns edge, 2.5 ms
* before the preamble
vrst rstd 0 pwl(0 0 10u {vdd} 7.5m {vdd} 7.5002m 0)
rrst rstd rst 10k

* CLOCK
vclk clkd 0 pulse(0 {vdd} 62.5u 200n 200n 62.3u 125u)
rclk clkd clk 10k

* DETECTOR SOURCE
.include $ROOT/bench/startup_source.inc
rdet det in 100k
cdet in 0 5p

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

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.vcm) v(xdut.xs1.ref) v(xdut.xs2.ref) v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten) v(xdut.xs1.inn)
tran 0.5u 30.2m 0 2u

* SUMMING NODE SETTLING
* The last time stage 1's summing node lies more than 5 mV from its level at the end of the record
let inn = v(xdut.xs1.inn)
let final = inn[length(inn)-1]
let late = time*(abs(inn - final) gt 5m)
let settle_ms = 1e3*vecmax(late)
print settle_ms

* SUPPLY CURRENT IN RESET
* From 2 ms, once the references have charged, to just before rst falls
meas tran idd_reset avg i(vdd) from=2m to=7.4m
let idd_reset_ua = -1e6*idd_reset
print idd_reset_ua

* STEP AT RELEASE
* From just before rst falls to just before the preamble, so it takes in the stages' own release
meas tran out_before find v(xdut.out) at=7.49m
meas tran out_after find v(xdut.out) at=9.99m
let release_step_mv = 1e3*(out_after - out_before)
print release_step_mv
* REFERENCES AT RELEASE
let ref1 = 1e3*(v(xdut.xs1.ref) - v(xdut.vcm))
let ref2 = 1e3*(v(xdut.xs2.ref) - v(xdut.vcm))
meas tran ref1_mv find ref1 at=7.49m
meas tran ref2_mv find ref2 at=7.49m
let ref_distance_mv = abs(ref1_mv)
if abs(ref2_mv) > ref_distance_mv
  let ref_distance_mv = abs(ref2_mv)
end
print ref_distance_mv

wrdata startup.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end
