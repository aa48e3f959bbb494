.subckt cadbas vdd vss in iref clk rst chip

xbias vdd vss iref vcm vbp vgp ib1 ib2 ib3 ib4 ib5 cadbas_bias

* CHANNEL
xs1 vdd vss in s1 s1 vcm vbp vgp iref ib1 ib2 rst cadbas_stage
xs2 vdd vss s1 out out vcm vbp vgp iref ib3 ib4 rst cadbas_stage

* THRESHOLD AND SLICER
xavg vdd vss out avg ib5 rst cadbas_avg
xsl vdd vss out avg clk chip cadbas_slicer

.ends cadbas
