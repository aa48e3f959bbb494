* Written by layout/cadbas_ota.tcl from the drawn input wells of cadbas_ota
.subckt cadbas_ota_wells inp inn vss

* INPUT WELLS
* Magic extracts no n-well to substrate diode, so each pair unit's own well is placed here.
xd1a vss inn sky130_fd_pr__model__parasitic__diode_pd2nw area=58.88 perim=34.04 ; 4.83 um by 12.19 um
xd2a vss inp sky130_fd_pr__model__parasitic__diode_pd2nw area=58.88 perim=34.04 ; 4.83 um by 12.19 um
xd2b vss inp sky130_fd_pr__model__parasitic__diode_pd2nw area=58.88 perim=34.04 ; 4.83 um by 12.19 um
xd1b vss inn sky130_fd_pr__model__parasitic__diode_pd2nw area=58.88 perim=34.04 ; 4.83 um by 12.19 um

.ends cadbas_ota_wells
