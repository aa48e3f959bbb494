Slicer decision time and supply current, 1 mV overdrive at the channel common mode

.param overdrive = 1m
.param half = 62.5u
.param period = 125u
.param first = 10u
.param step = 5n

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK THROUGH 10 KOHM
vclk clksrc vss pulse({vdd} 0 {first} 200n 200n {half-200n} {period})
rclk clksrc clk 10k

* CHANNEL COMMON MODE
* The bias cell on a supply of its own gives vcm, so the slicer's current is read alone.
vbias vddb 0 {vdd}
ibias vddb iref 50n
xbias vddb vss iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias
ecm cm vss vcm vss 1

* INPUTS
* A decision near threshold has both inputs at the channel's output level, which rests on vcm.
* The overdrive changes sign halfway through each reset phase, so every decision flips chip.
vinp inp cm pulse({overdrive/2} {-overdrive/2} {first+1.5*half} 1u 1u {period-1u} {2*period})
vinn inn cm pulse({-overdrive/2} {overdrive/2} {first+1.5*half} 1u 1u {period-1u} {2*period})

xdut vdd vss inp inn clk chip cadbas_slicer

* The latch starts low so that the first decision already moves chip.
.ic v(chip)=0 v(xdut.chipb)={vdd}

* The step is held near the regeneration time constant. With longer steps the trapezoidal
* rule does not grow the unstable mode, and the outputs sit at the metastable point.
.tran {step} {first+3*period+half} 0 {step}

* DECISION TIME
* Timed from clk at 90 % of vdd, because the tail already conducts before clk reaches vdd/2
* when fast and hot, and ended at chip crossing vdd/2, the level that the next stage reads.
.meas tran tclk1 when v(clk)={0.9*vdd} fall=1
.meas tran tclk2 when v(clk)={0.9*vdd} fall=2
.meas tran tclk3 when v(clk)={0.9*vdd} fall=3
.meas tran tclk4 when v(clk)={0.9*vdd} fall=4
.meas tran tchip1 when v(chip)={vdd/2} rise=1 td={first}
.meas tran tchip2 when v(chip)={vdd/2} fall=1 td={first+period}
.meas tran tchip3 when v(chip)={vdd/2} rise=1 td={first+2*period}
.meas tran tchip4 when v(chip)={vdd/2} fall=1 td={first+3*period}
.meas tran t_rise_us param='max(tchip1-tclk1, tchip3-tclk3)*1e6'
.meas tran t_fall_us param='max(tchip2-tclk2, tchip4-tclk4)*1e6'
.meas tran t_decide_us param='max(t_rise_us, t_fall_us)'

* LEVELS AT THE END OF EACH DECISION
.meas tran chip_high_v find v(chip) at={first+period}
.meas tran chip_low_v find v(chip) at={first+2*period}

* SUPPLY CURRENT OVER TWO PERIODS
.meas tran isup avg i(vsup) from={first+period} to={first+3*period}
.meas tran idd_ua param='-isup*1e6'

.end
