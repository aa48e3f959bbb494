CADBAS operating point, headroom and input well current

.include $ROOT/spice/cadbas_ota_wells.spice

vdd vdd 0 {vdd}
iref vdd iref 50n
xbias vdd 0 iref vcm vcmr vbp vgp ib1 ib2 ib3 cadbas_bias

* OTA AS IN A STAGE
* inp sits on a copy of vcm, as on its reference, and inn is held by a 1 GOhm feedback path, so
* each input well's net current is read from a source current or from the drop across rfb
ecm cm 0 vcm 0 1
vinp inp cm dc 0
vdd_ota vdd_ota 0 {vdd}
xdut vdd_ota 0 inp inn out vbp vgp iref cadbas_ota
xwells inp inn 0 cadbas_ota_wells
rfb out inn 1e9
cfb inn 0 1
cload out 0 2p

* PSEUDO-RESISTOR FOR THE JUNCTION BUDGET
vpa pa cm dc 0
vpb pm cm dc 0
vstep pb pm dc -1m
xpr pa pb ib1 gop vdd 0 0 cadbas_pr

.control
op
let minus = -i(vstep)
alter vstep dc = 1m
op
let plus = -i(vstep)
let r_pr = 2e-3/(plus - op1.minus)
let vt = 8.617333e-5*(@rfb[temp] + 273.15)
let budget = 0.3*vt/r_pr

let well_inn = (v(out) - v(inn))/1e9
let well_inp = i(vinp)
let worst = abs(well_inn)
if abs(well_inp) > worst
  let worst = abs(well_inp)
end
let well_budget = worst/budget

let fwd_n = v(xdut.tail) - v(inn)
let fwd_p = v(xdut.tail) - v(inp)
let fwd_mv = 1000*fwd_n
if fwd_p > fwd_n
  let fwd_mv = 1000*fwd_p
end

* pMOS source-drain voltages: tail, pair, folding sources, second-stage load, pseudo-resistor bias.
* The master is a diode, always saturated, so its node is held instead by the headroom of the nMOS
* copy that sinks its current.
let vsd_tail = v(vdd) - v(xdut.tail)
let vsd_fa = v(xdut.tail) - v(xdut.fa)
let vsd_fb = v(xdut.tail) - v(xdut.fb)
let vsd_fold_a = v(vdd) - v(xdut.o1x)
let vsd_fold_b = v(vdd) - v(xdut.o1)
let vsd_load = v(vdd) - v(out)
let vsd_ib = v(vdd) - v(ib1)
let master_sink_vds_mv = 1000*v(vbp)
let tail_vsd_mv = 1000*vsd_tail
let pmos_vsd_min_mv = tail_vsd_mv
foreach name vsd_fa vsd_fb vsd_fold_a vsd_fold_b vsd_load vsd_ib
  if 1000*$name < pmos_vsd_min_mv
    let pmos_vsd_min_mv = 1000*$name
  end
end

let vcm_mv = 1000*v(vcm)
let vcmr_mv = 1000*v(vcmr)
let well_inn_pa = 1e12*well_inn
let well_inp_pa = 1e12*well_inp
let pr_r_op_gohm = 1e-9*r_pr
let idd_ua = -1e6*(i(vdd) + i(vdd_ota))

* CURRENTS
* The OTA's devices are renumbered in its extraction, so its current is read from its own supply
* (tail, folding sources and load, 0.95 uA by design).
let idd_ota_na = -1e9*i(vdd_ota)
let id_master_na = 1e9*@m.xbias.xp0a.msky130_fd_pr__pfet_01v8_lvt[id]
let id_ib_na = 1e9*@m.xbias.xi1a.msky130_fd_pr__pfet_01v8_lvt[id]
let vcm_source_na = 1e9*@m.xbias.xq0a.msky130_fd_pr__pfet_01v8_lvt[id]
let vcmr_source_na = 1e9*@m.xbias.xq1a.msky130_fd_pr__pfet_01v8_lvt[id]
if vcmr_source_na > vcm_source_na
  let vcm_source_na = vcmr_source_na
end
let id_replica_na = 1e9*@m.xbias.xr0.msky130_fd_pr__pfet_01v8_lvt[id]
print idd_ota_na id_master_na id_ib_na vcm_source_na id_replica_na
print v(vcm) v(vgp) v(vbp) v(xdut.tail) v(xdut.fa) v(xdut.fb) v(xdut.o1) v(xdut.o1x) v(out) v(inn) v(ib1)
print vsd_tail vsd_fa vsd_fb vsd_fold_a vsd_fold_b vsd_load vsd_ib
print tail_vsd_mv fwd_mv pmos_vsd_min_mv master_sink_vds_mv vcm_mv vcmr_mv well_inn_pa well_inp_pa pr_r_op_gohm well_budget idd_ua
.endc
.end
