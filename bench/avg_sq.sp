Threshold averager under the preamble square

vdd vdd 0 {vdd}
iref vdd iref 50n
xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias
xavg vdd 0 in out ib3 0 cadbas_avg

* INPUT
* Carrier-off level 50 mV below vcm with a 10 mV step for the small-signal time constant, then the
* 0/100 mV square at 500 Hz from 16 ms on.
ecm cm 0 vcm 0 1
vlevel base cm pwl(0 -0.05 2m -0.05 2.01m -0.04 12m -0.04 12.01m -0.05)
vsquare in base pulse(0 0.1 16m 10u 10u 0.49m 1m)

.tran 10u 56m 0 20u

* SMALL-SIGNAL TIME CONSTANT
* Three points 1 ms apart after the 10 mV step: for one exponential the ratio of the two
* increments is exp(-1 ms/tau) whatever the final level, which a slow averager has not reached
* 10 ms after the step.
.meas tran vstep0 find v(out) at=2.01m
.meas tran vstep1 find v(out) at=3.01m
.meas tran vstep2 find v(out) at=4.01m
.meas tran avg_tau_ms param='-1/ln((vstep2-vstep1)/(vstep1-vstep0))'

* SETTLED SHIFT OVER THE LAST FOUR PERIODS
.meas tran vout_mean avg v(out) from=52m to=56m
.meas tran vin_mean avg v(in) from=52m to=56m
.meas tran avg_shift_mv param='(vout_mean-vin_mean)*1e3'

* SLEW OVER THE FIRST HIGH CHIP
.meas tran vslew0 find v(out) at=16.02m
.meas tran vslew1 find v(out) at=16.5m
.meas tran avg_slew param='(vslew1-vslew0)/0.48e-3'

.end
