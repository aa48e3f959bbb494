CADBAS OTA open-loop gain into 2 pF

.include $ROOT/spice/cadbas_ota_wells.spice

vdd vdd 0 {vdd}
iref vdd iref 50n
xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias

* Input on a copy of vcm, DC feedback through a corner near 1e-10 Hz
ecm cm 0 vcm 0 1
vin inp cm dc 0 ac 1
xdut vdd 0 inp inn out vbp vgp iref cadbas_ota
xwells inp inn 0 cadbas_ota_wells
rfb out inn 1e9
cfb inn 0 1
cload out 0 2p

.control
op
print v(out) v(inn) v(vcm) v(vgp) v(vbp) v(iref) v(xdut.tail) v(xdut.o1) v(xdut.o1x) v(xdut.fa) v(xdut.fb) i(vdd)
ac dec 10 0.01 1e7
meas ac gain_db find vdb(out) at=0.1
meas ac ugf_hz when vdb(out)=0
.endc
.end
