steered heater driver testbench
* run_block.py adds the corner's .lib lines, .temp and the vdd and vddd parameters

.include ../../ip/steer.spice

.options method=gear reltol=1e-4

* supplies and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreturn vssh_pad 0 0
Rreturn vssh_pad vssh 1
Vvref vref_source 0 1.2
Rvref vref_source vref 10

* inputs: enable at 10 us, dump at 30 us, near at 50 us, dump at 70 us, off at 80 us
Vsten sten_source 0 pwl(0 0 10u 0 10.002u {vddd} 80u {vddd} 80.002u 0)
Rsten sten_source sten 1k
Vsteer steer_source 0 pwl(0 {vddd} 30u {vddd} 30.002u 0 50u 0 50.002u {vddd} 70u {vddd} 70.002u 0)
Rsteer steer_source steer 1k

Xdriver vdd vss vssh vref sten steer hn steer
Vground vss 0 0

* near heaters, a stand-in for the core's, behind 0.5 Ohm of grid
Rgrid hn hn_feed 0.5
Vnear hn_feed hc 0
Vsubstrate substrate 0 0
Xh1 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh2 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh3 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh4 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh5 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh6 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh7 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh8 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh9 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh10 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh11 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh12 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh13 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh14 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh15 hc hc vssh substrate npn13G2 Nx=1 selft=0
Xh16 hc hc vssh substrate npn13G2 Nx=1 selft=0

.save v(vdd) v(vssh) v(vref) v(hc) v(xdriver.dump) v(xdriver.source) v(xdriver.gate)
.save i(vsupply) i(vnear) i(vvref) i(vground) i(vsubstrate) v(hn)
.save @n.xdriver.xsd.nsg13_hv_nmos[ids] @n.xdriver.xmpo.nsg13_hv_pmos[vdss]

.control
tran 2n 95u 0 10n
let end_time = vecmax(time)
if end_time lt 94.9u
  echo "steer: the transient stopped early, no figures"
  quit 1
end

* heater currents and powers
let i_near = i(vnear)
let i_dump = @n.xdriver.xsd.nsg13_hv_nmos[ids]
let idd = -i(vsupply)
let vce_near = v(hc) - v(vssh)
let vce_dump = v(xdriver.dump) - v(vssh)
let p_near = vce_near * i_near
let p_dump = vce_dump * i_dump

* settled windows, each the last 5 us before a change
meas tran idd_off_high avg idd from=5u to=10u
meas tran idd_dump avg idd from=45u to=50u
meas tran idd_near avg idd from=65u to=70u
meas tran idd_off_low avg idd from=90u to=95u
meas tran i_dump_on avg i_dump from=45u to=50u
meas tran i_near_left avg i_near from=45u to=50u
meas tran i_near_on avg i_near from=65u to=70u
meas tran i_dump_left avg i_dump from=65u to=70u
meas tran p_dump_on avg p_dump from=45u to=50u
meas tran p_near_on avg p_near from=65u to=70u
meas tran iref_off avg i(vvref) from=5u to=10u
meas tran iref_dump avg i(vvref) from=45u to=50u
meas tran iref_near avg i(vvref) from=65u to=70u
meas tran vdd_dump avg v(vdd) from=45u to=50u
meas tran vdd_near avg v(vdd) from=65u to=70u
meas tran vssh_dump avg v(vssh) from=45u to=50u
meas tran vssh_near avg v(vssh) from=65u to=70u
meas tran ivss_dump avg i(vground) from=45u to=50u
meas tran ivss_near avg i(vground) from=65u to=70u
meas tran isubstrate_dump avg i(vsubstrate) from=45u to=50u
meas tran isubstrate_near avg i(vsubstrate) from=65u to=70u
meas tran source_near avg v(xdriver.source) from=65u to=70u
meas tran hn_near avg v(hn) from=65u to=70u
meas tran vdsat_near avg @n.xdriver.xmpo.nsg13_hv_pmos[vdss] from=65u to=70u

* settling to 1 % of the steered current after each edge, both heater sets
let band = 0.01 * i_near_on
let to_dump = (time gt 30u) * (time lt 50u)
let to_near = (time gt 50u) * (time lt 70u)
let late_dump = (abs(i_near - i_near_left) gt band) + (abs(i_dump - i_dump_on) gt band)
let settle_dump_us = 1e6 * (vecmax((late_dump gt 0) * to_dump * time) - 30u)
let late_near = (abs(i_near - i_near_on) gt band) + (abs(i_dump - i_dump_left) gt band)
let settle_near_us = 1e6 * (vecmax((late_near gt 0) * to_near * time) - 50u)

* kicks within 5 us of either steering edge, each against the state it enters
* Charges are the mean over the two edges.
let after_dump = (time gt 30u) * (time lt 35u)
let after_near = (time gt 50u) * (time lt 55u)
let vdd_kick = after_dump * abs(v(vdd) - vdd_dump) + after_near * abs(v(vdd) - vdd_near)
let vssh_kick = after_dump * abs(v(vssh) - vssh_dump) + after_near * abs(v(vssh) - vssh_near)
let iref_kick = after_dump * abs(i(vvref) - iref_dump) + after_near * abs(i(vvref) - iref_near)
let vss_kick = after_dump * abs(i(vground) - ivss_dump) + after_near * abs(i(vground) - ivss_near)
let substrate_kick = after_dump * abs(i(vsubstrate) - isubstrate_dump)
let substrate_kick = substrate_kick + after_near * abs(i(vsubstrate) - isubstrate_near)
let kick_vdd_mv = 1e3 * vecmax(vdd_kick)
let kick_vssh_mv = 1e3 * vecmax(vssh_kick)
let kick_iref_ua = 1e6 * vecmax(iref_kick)
let kick_vss_ma = 1e3 * vecmax(vss_kick)
let vss_charge_pc = 1e12 * vecmax(integ(vss_kick)) / 2
let kick_substrate_ma = 1e3 * vecmax(substrate_kick)
let substrate_charge_pc = 1e12 * vecmax(integ(substrate_kick)) / 2

* worst heater VCE over the whole run
let vce_max_v = max(vecmax(vce_near), vecmax(vce_dump))

* figures
let near_mw = 1e3 * p_near_on
let dump_mw = 1e3 * p_dump_on
let steered_ma = 1e3 * i_near_on
let dump_ma = 1e3 * i_dump_on
let near_left_ua = 1e6 * i_near_left
let dump_left_ua = 1e6 * i_dump_left
let idd_near_ma = 1e3 * idd_near
let idd_dump_ma = 1e3 * idd_dump
let idd_step_pct = 100 * (idd_near - idd_dump) / i_near_on
let vss_step_ua = 1e6 * (ivss_near - ivss_dump)
let idd_off_high_ua = 1e6 * idd_off_high
let idd_off_low_ua = 1e6 * idd_off_low
let iref_on_ua = -1e6 * iref_near
let iref_off_ua = -1e6 * iref_off
let source_vsd_v = vdd_near - source_near
let source_vdsat_v = abs(vdsat_near)
let switch_drop_v = source_near - hn_near
print near_mw
print dump_mw
print steered_ma
print dump_ma
print near_left_ua
print dump_left_ua
print vce_max_v
print idd_near_ma
print idd_dump_ma
print idd_step_pct
print vss_step_ua
print idd_off_high_ua
print idd_off_low_ua
print iref_on_ua
print iref_off_ua
print source_vsd_v
print source_vdsat_v
print switch_drop_v
print settle_dump_us
print settle_near_us
print kick_vdd_mv
print kick_vssh_mv
print kick_iref_ua
print kick_vss_ma
print vss_charge_pc
print kick_substrate_ma
print substrate_charge_pc
.endc

.end
