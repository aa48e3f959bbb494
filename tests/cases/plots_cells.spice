* The cells of bench chan_ac
* cadbas_ota, extracted by the project
* cadbas_ota
.subckt cadbas_ota vdd vss inp inn out vbp vgp vbn0
.ends
* cadbas_bias
.subckt cadbas_bias vdd vss iref vcm vbp vgp ib1 ib2 ib3
.ends
