Clip detector on a strong packet's runs, then a carrier at each rail

vdd vdd 0 {vdd}
iref vdd iref 50n
xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias

* CHANNEL OUTPUT
* Rail-to-rail runs of 1 ms from 1 to 7 ms, as a packet of two-chip runs at 50 mV drives out,
* then out at vss from 9 to 13 ms and at vdd from 16 to 20 ms
* A level of 0, 1/2 and 1 puts out at vss, vcm and vdd.
vlevel level 0 pwl(0 0.5 1m 0.5 1.001m 0 2m 0 2.001m 1 3m 1 3.001m 0 4m 0
+ 4.001m 1 5m 1 5.001m 0 6m 0 6.001m 1 7m 1 7.001m 0.5 9m 0.5
+ 9.001m 0 13m 0 13.001m 0.5 16m 0.5 16.001m 1 20m 1 20.001m 0.5)
bout out 0 v = v(level) < 0.5 ? 2*v(level)*v(vcm) : v(vcm) + (2*v(level) - 1)*(v(vdd) - v(vcm))

vrst rstd 0 0
rrst rstd rst 10k

* The detector has a supply of its own, so its current is read alone.
vdet vdet 0 {vdd}
xdut vdet 0 out vcm vbp iref rst rl rstb cadbas_ovl

.control
tran 2u 24m 0 5u

* FLAG ON THE RUNS
meas tran rl_runs max v(rl) from=1m to=8.9m
meas tran supply find v(vdd) at=1m
let runs_flag = rl_runs/supply
print runs_flag

* TRIP AND HOLD TIMES
meas tran rise_low when v(rl)={vdd/2} rise=1 from=9m
meas tran fall_low when v(rl)={vdd/2} fall=1 from=9m
meas tran rise_high when v(rl)={vdd/2} rise=1 from=16m
meas tran fall_high when v(rl)={vdd/2} fall=1 from=16m
let trip_low_ms = 1e3*(rise_low - 9.001m)
let trip_high_ms = 1e3*(rise_high - 16.001m)
let hold_low_ms = 1e3*(fall_low - 13m)
let hold_high_ms = 1e3*(fall_high - 20m)
print trip_low_ms trip_high_ms hold_low_ms hold_high_ms

* CURRENT OF THE DETECTOR ALONE
meas tran idet avg i(vdet) from=0.5m to=0.9m
let clip_current_na = -1e9*idet
print clip_current_na
.endc
.end
