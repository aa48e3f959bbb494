Tian probe on an ideal two-pole loop
* T = 1000 exp(-j 2 pi f 100n) / ((1 + jf/100) (1 + jf/100k)) with the loads at both sides of the break

.param pi=3.141592653589793
.param gm1=100u r1=1meg c1={1/(2*pi*100*r1)}
.param gm2=500u r2=30k c2=50p rx=60k
.param cx={(1/r2 + 1/rx)/(2*pi*100k) - c2}

* FORWARD PATH
* the matched line delays by td alone, so the phase passes -180 degrees inside the sweep
g1 n1 0 x 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
e1 n1b 0 n1 0 1
t1 n1b 0 n1d 0 z0=1k td=100n
rt n1d 0 1k
g2 0 drv n1d 0 {gm2}
r2 drv 0 {r2}
c2 drv 0 {c2}

* PROBE
vprobe x drv dc 0 ac 1
iprobe 0 x dc 0 ac 0

* LOAD AT THE BREAK
rx x 0 {rx}
cx x 0 {cx}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10 10meg
wrdata tian_run1.txt v(x) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 100 10 10meg
wrdata tian_run2.txt v(x) i(vprobe)
quit
.endc

.end
