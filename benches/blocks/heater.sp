heater driver testbench
* run_block.py adds the corner's .lib lines, .temp and the vdd and vddd parameters

.include ../../ip/heater.spice

.options method=gear reltol=1e-4
.csparam vddd = {vddd}

* supplies and enable
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vvref vref_source 0 1.2
Rvref vref_source vref 10
Vheat heat_source 0 dc 0 pulse(0 {vddd} 5u 2n 2n 10u 40u)
Rheat heat_source heat 1k

* driver and heaters
Xdriver vdd 0 vssh vref heat drive heater
Vsense drive hc 0
Vreturn vssh 0 0
Xh1 hc hc hm1 0 npn13G2 Nx=1 selft=0
Xh2 hm1 hm1 vssh 0 npn13G2 Nx=1 selft=0
Xh3 hc hc hm2 0 npn13G2 Nx=1 selft=0
Xh4 hm2 hm2 vssh 0 npn13G2 Nx=1 selft=0
Xh5 hc hc hm3 0 npn13G2 Nx=1 selft=0
Xh6 hm3 hm3 vssh 0 npn13G2 Nx=1 selft=0
Xh7 hc hc hm4 0 npn13G2 Nx=1 selft=0
Xh8 hm4 hm4 vssh 0 npn13G2 Nx=1 selft=0

.control
* heater off
op
let ihc_off_ua = 1e6 * i(vsense)
let idd_off_ua = -1e6 * i(vsupply)
let iref_off_ua = -1e6 * i(vvref)

* heater on
alter vheat dc = vddd
op
let ihc_on = i(vsense)
let heater_mw = 1e3 * v(hc) * i(vreturn)
let heaters_own_mw = 1e3 * v(hc) * ihc_on
let driver_mw = 1e3 * (v(vdd) - v(hc)) * ihc_on
let iref_on_ua = -1e6 * i(vvref)
let idd_on_ma = -1e3 * i(vsupply)
let vce_lower = max(max(v(hm1), v(hm2)), max(v(hm3), v(hm4)))
let vce_upper = max(max(v(hc) - v(hm1), v(hc) - v(hm2)), max(v(hc) - v(hm3), v(hc) - v(hm4)))
let vce_on = max(vce_lower, vce_upper)
let pmos_vsd_v = v(vdd) - v(hc)
let pmos_vdsat_v = abs(@n.xdriver.xmpo.nsg13_hv_pmos[vdss])

* edges at 5 us (on) and 15 us (off)
tran 2n 25u 0 5n
let power = v(hc) * i(vreturn)
let final = 1e-3 * op2.heater_mw
let band = 0.01 * final
let late_on = (abs(power - final) gt band) * (time gt 5u) * (time lt 15u)
let settle_on_us = 1e6 * (vecmax(late_on * time) - 5u)
let late_off = (abs(power) gt band) * (time gt 15u)
let settle_off_us = 1e6 * (vecmax(late_off * time) - 15u)
let vce_lower = max(max(v(hm1), v(hm2)), max(v(hm3), v(hm4)))
let vce_upper = max(max(v(hc) - v(hm1), v(hc) - v(hm2)), max(v(hc) - v(hm3), v(hc) - v(hm4)))
let vce_max_v = vecmax(max(vce_lower, vce_upper))
if op2.vce_on gt vce_max_v
  let vce_max_v = op2.vce_on
end

* figures, gathered into the transient plot
let heater_mw = op2.heater_mw
let heaters_own_mw = op2.heaters_own_mw
let driver_mw = op2.driver_mw
let ihc_on_ma = 1e3 * op2.ihc_on
let ihc_off_ua = op1.ihc_off_ua
let idd_off_ua = op1.idd_off_ua
let idd_on_ma = op2.idd_on_ma
let iref_on_ua = op2.iref_on_ua
let iref_off_ua = op1.iref_off_ua
let pmos_vsd_v = op2.pmos_vsd_v
let pmos_vdsat_v = op2.pmos_vdsat_v
print heater_mw
print heaters_own_mw
print driver_mw
print ihc_on_ma
print ihc_off_ua
print idd_off_ua
print idd_on_ma
print iref_on_ua
print iref_off_ua
print pmos_vsd_v
print pmos_vdsat_v
print vce_max_v
print settle_on_us
print settle_off_us
.endc

.end
