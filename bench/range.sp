CADBAS whole circuit slicing the preamble and 32 Manchester chips at 10 mV and at 50 mV

.include $ROOT/spice/cadbas_ota_wells.spice
.include $ROOT/spice/cadbas_stage.spice
.include $ROOT/spice/cadbas.spice

vdd vdd 0 {vdd}
iref10 vdd iref10 50n
iref50 vdd iref50 50n

* CLOCK
* One 8 kHz source, each copy behind its own 10 kOhm
vclk clkd 0 pulse(0 {vdd} 62.5u 200n 200n 62.3u 125u)
rclk10 clkd clk10 10k
rclk50 clkd clk50 10k

* DETECTOR SOURCES
.include $ROOT/bench/range_source.inc
rdet10 det10 in10 100k
cdet10 in10 0 5p
rdet50 det50 in50 100k
cdet50 in50 0 5p

* RESET
vrst rstd 0 0
rrst10 rstd rst10 10k
rrst50 rstd rst50 10k

* TWO COPIES
xdut10 vdd 0 in10 iref10 clk10 rst10 chip10 cadbas
cchip10 chip10 0 5f
xdut50 vdd 0 in50 iref50 clk50 rst50 chip50 cadbas
cchip50 chip50 0 5f

* TIME-STEP MARKS
.include $ROOT/bench/chips_steps.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk10) v(chip10) v(xdut10.out) v(xdut10.avg) v(xdut10.xsl.outp) v(xdut10.xsl.outn) v(xdut10.xsl.gatep) v(xdut10.xsl.gaten)
save v(clk50) v(chip50) v(xdut50.out) v(xdut50.avg) v(xdut50.xsl.outp) v(xdut50.xsl.outn) v(xdut50.xsl.gatep) v(xdut50.xsl.gaten)
tran 0.5u 23.2m 0 2u

* SWING AT OUT
meas tran out_high_10 max v(xdut10.out) from=3m to=23m
meas tran out_low_10 min v(xdut10.out) from=3m to=23m
meas tran out_high_50 max v(xdut50.out) from=3m to=23m
meas tran out_low_50 min v(xdut50.out) from=3m to=23m
let swing_10mv = 1e3*(out_high_10 - out_low_10)
let swing_50mv = 1e3*(out_high_50 - out_low_50)
print swing_10mv swing_50mv

wrdata range_10mv.txt v(clk10) v(chip10) v(xdut10.out) v(xdut10.avg) v(xdut10.xsl.outp) v(xdut10.xsl.outn) v(xdut10.xsl.gatep) v(xdut10.xsl.gaten)
wrdata range_50mv.txt v(clk50) v(chip50) v(xdut50.out) v(xdut50.avg) v(xdut50.xsl.outp) v(xdut50.xsl.outn) v(xdut50.xsl.gatep) v(xdut50.xsl.gaten)
.endc
.end
