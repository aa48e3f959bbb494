CADBAS whole circuit slicing the preamble and 32 Manchester chips at 1 mV through a 30 mV supply step

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

* SUPPLY STEP
* 30 mV in 10 us at 12 ms, in the middle of the data and inside the supply range: down from
* 0.6 and 0.66 V, up from 0.54 V
.param vstep = {vdd < 0.57 ? vdd + 0.03 : vdd - 0.03}
vdd vdd 0 pwl(0 {vdd} 12m {vdd} 12.01m {vstep})
iref vdd iref 50n

* CLOCK
* The clock driver sits on the same supply, so its high level follows the step.
vclkn clkn 0 pulse(0 1 62.5u 200n 200n 62.3u 125u)
bclk clkd 0 v = v(clkn)*v(vdd)
rclk clkd clk 10k

* DETECTOR SOURCE
.include $ROOT/bench/chips_source.inc
rdet det in 100k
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
save v(vdd) v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten) v(xdut.xs1.ref) v(xdut.xs2.ref)
tran 0.5u 23.2m 0 2u

* DRIFT OF OUT
* Manchester bits start every 1 ms from 7 ms, so a 1 ms mean aligned on them carries no data.
* The move is the largest distance of such a mean after the step from the last one before it.
meas tran out_before avg v(xdut.out) from=11m to=12m
meas tran mean_12 avg v(xdut.out) from=12m to=13m
meas tran mean_13 avg v(xdut.out) from=13m to=14m
meas tran mean_14 avg v(xdut.out) from=14m to=15m
meas tran mean_15 avg v(xdut.out) from=15m to=16m
meas tran mean_16 avg v(xdut.out) from=16m to=17m
meas tran mean_17 avg v(xdut.out) from=17m to=18m
meas tran mean_18 avg v(xdut.out) from=18m to=19m
meas tran mean_19 avg v(xdut.out) from=19m to=20m
meas tran mean_20 avg v(xdut.out) from=20m to=21m
meas tran mean_21 avg v(xdut.out) from=21m to=22m
meas tran mean_22 avg v(xdut.out) from=22m to=23m
let out_move_mv = 0
foreach name mean_12 mean_13 mean_14 mean_15 mean_16 mean_17 mean_18 mean_19 mean_20 mean_21 mean_22
  if abs($name - out_before) > out_move_mv/1000
    let out_move_mv = 1000*abs($name - out_before)
  end
end
print out_move_mv

* REFERENCES
meas tran ref1_before find v(xdut.xs1.ref) at=11.99m
meas tran ref1_after find v(xdut.xs1.ref) at=23m
meas tran ref2_before find v(xdut.xs2.ref) at=11.99m
meas tran ref2_after find v(xdut.xs2.ref) at=23m
let ref1_move_mv = 1000*(ref1_after - ref1_before)
let ref2_move_mv = 1000*(ref2_after - ref2_before)
print ref1_move_mv ref2_move_mv

wrdata supply_step.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end
