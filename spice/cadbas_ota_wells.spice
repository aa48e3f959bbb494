.subckt cadbas_ota_wells inp inn vss

* INPUT WELLS
* One n-well to substrate diode for each pair unit's own well, 5 um by 11 um. It gives the well's
* capacitance and its leakage to the substrate, which the extraction of the OTA does not.
xd1a vss inn sky130_fd_pr__model__parasitic__diode_pd2nw area=55 perim=32
xd1b vss inn sky130_fd_pr__model__parasitic__diode_pd2nw area=55 perim=32
xd2a vss inp sky130_fd_pr__model__parasitic__diode_pd2nw area=55 perim=32
xd2b vss inp sky130_fd_pr__model__parasitic__diode_pd2nw area=55 perim=32

.ends cadbas_ota_wells
