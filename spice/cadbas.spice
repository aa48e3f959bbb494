.subckt cadbas vdd vss in iref clk rst chip

xbias vdd vss iref vcm vbp vgp ib1 ib2 ib3 cadbas_bias

* CHANNEL
xs1 vdd vss in s1 s1 vcm vbp vgp iref ib1 rst cadbas_stage first=1
xs2 vdd vss s1 out out vcm vbp vgp iref ib2 rst cadbas_stage

* THRESHOLD AND SLICER
xavg vdd vss out avg ib3 rst cadbas_avg
xsl vdd vss out avg clk chip cadbas_slicer

.ends cadbas
