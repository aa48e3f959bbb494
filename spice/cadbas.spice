.subckt cadbas vdd vss in iref clk rst chip

xbias vdd vss iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias

* CHANNEL
xs1 vdd vss in s1 s1 vcm vcmr vbp vgp iref ib1 rst rl rstb cadbas_stage first=1
xs2 vdd vss s1 out out vcm vcmr vbp vgp iref ib2 rst rl vss cadbas_stage

* CLIP DETECTOR
* A carrier that holds out at a rail for 1.5 to 3.5 ms raises rl, which resets both stages and
* the averager until out is back near vcm.
xovl vdd vss out vcm vbp iref rst rl rstb cadbas_ovl

* THRESHOLD AND SLICER
xavg vdd vss out avg ib3 rl cadbas_avg
xsl vdd vss out avg clk chip cadbas_slicer

.ends cadbas
