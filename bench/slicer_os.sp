Slicer input offset by bisection on the differential input

.param half = 62.5u
.param period = 125u
.param first = 5u

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK THROUGH 10 KOHM
vclk clksrc vss pulse({vdd} 0 {first} 200n 200n {half-200n} {period})
rclk clksrc clk 10k

* CHANNEL COMMON MODE
* vcm is 252 mV at tt and 252 to 260 mV at the three corners (op). The inputs sit on a fixed copy
* of the tt level, because the bias cell would double the time of each of the 30 samples.
vcmfix cm vss 0.252

* INPUTS
* The first trial is the low end of the search, inp 15 mV below inn. The control block then
* moves both levels about vcm, the channel common mode.
vinp inp cm -7.5m
vinn inn cm 7.5m

xdut vdd vss inp inn clk chip cadbas_slicer

* Every trial starts with the latch low, so a high chip is a decision for inp > inn.
.ic v(chip)=0 v(xdut.chipb)={vdd}

* BISECTION
* One falling edge a trial, judged 13 us later, when the latch has decided at every corner. A
* single transient ramp over hundreds of edges would need the same 5 ns step everywhere, because
* longer steps stall the regeneration at the metastable point, and that run is too long for a
* mismatch sweep.
.control
* Control variables, not vectors, hold the search, because each transient opens a new plot.
set low = -15m
set high = 15m
set ends = 1

tran 5n 20u 0 5n
meas tran vsupply find v(vdd) at=1u
let plus = v(inp) - v(cm)
let minus = v(inn) - v(cm)
meas tran vplus find plus at=1u
meas tran vminus find minus at=1u
let vmid = (vplus + vminus)/2
set vsupply = $&vsupply
set vmid = $&vmid
meas tran vchip find v(chip) at=18u
if vchip > $vsupply/2
  set ends = 0
  echo "offset below the bisection range"
end

let vp = $vmid + ($high)/2
let vn = $vmid - ($high)/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5n 20u 0 5n
meas tran vchip find v(chip) at=18u
if vchip < $vsupply/2
  set ends = 0
  echo "offset above the bisection range"
end

repeat 10
  let test = (($low) + ($high))/2
  set test = $&test
  let vp = $vmid + ($test)/2
  let vn = $vmid - ($test)/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 5n 20u 0 5n
  meas tran vchip find v(chip) at=18u
  if vchip > $vsupply/2
    set high = $test
  else
    set low = $test
  end
end

if $ends > 0
  let offset = (($low) + ($high))/2*1000
  echo "offset_mv = $&offset"
end
.endc

.end
