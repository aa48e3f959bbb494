CADBAS whole circuit from a cold supply through a 1 ms brown-out, then the preamble and 32 Manchester chips at 1 mV

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

* SUPPLY
* Up from 0 V in 10 us as in the startup deck, in use from 10 ms, then down to 0 V in 10 us at
* 14.98 ms, off for 1 ms and back by 16 ms. iref comes from the same supply. The brown-out
* follows a start-up rather than an operating point, because source stepping found a false
* operating point at ss_cold for this deck, with vcm at 9 mV.
vdd vdd 0 pwl(0 0 10u {vdd} 14.98m {vdd} 14.99m 0 15.99m 0 16m {vdd})
iref vdd iref pwl(0 0 10u 50n 14.98m 50n 14.99m 0 15.99m 0 16m 50n)

* RESET
* The controller holds rst high for 7.5 ms from the supply ramp, raises it again as the supply
* falls and holds it until 7.5 ms after the supply is back. Its high level is the supply's.
vrstw rstw 0 pwl(0 1 7.5m 1 7.5002m 0 14.98m 0 14.9802m 1 23.5m 1 23.5002m 0)
brst rstd 0 v = v(rstw)*v(vdd)
rrst rstd rst 10k

* CLOCK
* The clock driver sits on the same supply.
vclkn clkn 0 pulse(0 1 62.5u 200n 200n 62.3u 125u)
bclk clkd 0 v = v(clkn)*v(vdd)
rclk clkd clk 10k

* DETECTOR SOURCE
* The carrier-off level falls and returns with the supply, and the preamble starts at 26 ms,
* 10 ms after the supply is back.
.include $ROOT/bench/brownout_source.inc
rdet det in 100k
cdet in 0 5p

xdut vdd 0 in iref clk rst chip cadbas
cchip chip 0 5f

* INTEGRATION
* Gear's second-order rule with ngspice's own step control, as in every whole-circuit deck
* (Design failures, "Gear's rule in place of step marks").
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
tran 0.5u 46.2m 0 2u

* OUT AT THE PACKET
* Against out's mean over the last ms before the supply fell
meas tran out_level avg v(xdut.out) from=13.98m to=14.98m
meas tran out_packet find v(xdut.out) at=26m
let out_packet_mv = 1e3*(out_packet - out_level)
print out_packet_mv

wrdata brownout.txt v(clk) v(chip) v(xdut.out) v(xdut.avg) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.gatep) v(xdut.xsl.gaten)
.endc
.end
