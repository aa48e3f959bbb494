CADBAS supply rejection, input-referred, at 1 kHz and 8 kHz

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice

vdd vdd 0 dc {vdd} ac 0
iref vdd iref 50n

* The clock driver sits on the same supply, so clk carries the ripple too.
rclk vdd clk 10k

* DETECTOR SOURCE
vdet det 0 dc {vdd/2} ac 1
rdet det in 100k
cdet in 0 5p

xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias
xs1 vdd 0 in s1 s1 vcm vcmr vbp vgp iref ib1 0 0 vdd cadbas_stage first=1
xs2 vdd 0 s1 out out vcm vcmr vbp vgp iref ib2 0 0 0 cadbas_stage
xavg vdd 0 out avg ib3 0 cadbas_avg
xsl vdd 0 out avg clk chip cadbas_slicer

.control
op
ac dec 10 100 10k
meas ac signal_1k find vm(out) at=1k
meas ac signal_8k find vm(out) at=8k
set signal_1k = "$&signal_1k"
set signal_8k = "$&signal_8k"
alter vdet acmag = 0
alter vdd acmag = 1
ac dec 10 100 10k
meas ac supply_1k find vm(out) at=1k
meas ac supply_8k find vm(out) at=8k
let psrr_1k_db = 20*log10($signal_1k/supply_1k)
let psrr_8k_db = 20*log10($signal_8k/supply_8k)
let supply_gain_1k_db = 20*log10(supply_1k)
print psrr_1k_db psrr_8k_db supply_gain_1k_db
.endc
.end
