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
Xdriver vdd 0 0 vref heat drive heater
Vsense drive hc 0
Xh1 hc hc 0 0 npn13G2 Nx=1
Xh2 hc hc 0 0 npn13G2 Nx=1
Xh3 hc hc 0 0 npn13G2 Nx=1
Xh4 hc hc 0 0 npn13G2 Nx=1
Xh5 hc hc 0 0 npn13G2 Nx=1
Xh6 hc hc 0 0 npn13G2 Nx=1
Xh7 hc hc 0 0 npn13G2 Nx=1
Xh8 hc hc 0 0 npn13G2 Nx=1

.control
* heater off
op
let ihc_off_ua = 1e6 * i(vsense)
let idd_off_ua = -1e6 * i(vsupply)
let iref_off_ua = -1e6 * i(vvref)
let vce_off = v(hc)

* heater on
alter vheat dc = vddd
op
let ihc_on = i(vsense)
let heater_mw = 1e3 * v(hc) * ihc_on
let iref_on_ua = -1e6 * i(vvref)
let idd_on_ma = -1e3 * i(vsupply)
let vce_on = v(hc)

* edges at 5 us (on) and 15 us (off)
tran 2n 25u 0 5n
let ihc = i(vsense)
let band = 0.01 * op2.ihc_on
let late_on = (abs(ihc - op2.ihc_on) gt band) * (time gt 5u) * (time lt 15u)
let settle_on_us = 1e6 * (vecmax(late_on * time) - 5u)
let late_off = (abs(ihc) gt band) * (time gt 15u)
let settle_off_us = 1e6 * (vecmax(late_off * time) - 15u)
let vce_max_v = vecmax(v(hc))
if op1.vce_off gt vce_max_v
  let vce_max_v = op1.vce_off
end
if op2.vce_on gt vce_max_v
  let vce_max_v = op2.vce_on
end

* figures, gathered into the transient plot
let heater_mw = op2.heater_mw
let ihc_on_ma = 1e3 * op2.ihc_on
let ihc_off_ua = op1.ihc_off_ua
let idd_off_ua = op1.idd_off_ua
let idd_on_ma = op2.idd_on_ma
let iref_on_ua = op2.iref_on_ua
let iref_off_ua = op1.iref_off_ua
print heater_mw
print ihc_on_ma
print ihc_off_ua
print idd_off_ua
print idd_on_ma
print iref_on_ua
print iref_off_ua
print vce_max_v
print settle_on_us
print settle_off_us
.endc

.end
