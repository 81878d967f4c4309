* syltrimref loop gain by Tian's two-injection method at the amplifier output, codes 0 and 15

* the macro, with the amplifier's output broken away from VREF
* Vi and Ii sit between the output devices (AO) and the VREF net with C_VREF and every load.
.subckt bgr_loop VDD VSS VSSH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT
Xcore C1 C2 VB VSS VSSH HC TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 core
Xload VDD VSS C1 C2 D1 D2 VCG VREF load
Xamp VDD VSS D1 D2 AO VREF NB amp
Vi AO VREF dc 0 ac {ui}
Ii 0 AO dc 0 ac {1-ui}
Xbias VDD VSS VREF VB NB VCG bias
Xstartup VDD VSS VREF NB startup
Xheater VDD VSS VREF HEAT HC heater
Xwires VSS VREF VB C1 C2 D1 D2 VCG NB HC TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT wires
.ends bgr_loop

.subckt syltrimref_loop VDD VSS VSSH VDDD VREF A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH
Xbgr VDD VSS VSSH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT bgr_loop
Xbuf VDDD VSS A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT tapbuf
.ends syltrimref_loop

.param code=0 heat=0 ui=1
.include benches/supplies.inc
.include benches/static_code.inc
.include benches/nodeset.inc
Xip vdd vss vssh vddd vref a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 ah syltrimref_loop

* sampling load, average 2.4 uA and the 2 pF
RADC vref 0 500k
XCADC vref 0 cap_cmim w=36.5u l=36.5u

.control
foreach c 0 15
  alterparam code = $c
  alterparam ui = 1
  reset
  ac dec 20 10 100meg
  let vv = v(xip.xbgr.ao)
  let iv = i(v.xip.xbgr.vi)
  set voltage_run = $curplot
  alterparam ui = 0
  reset
  ac dec 20 10 100meg
  let vi2 = v(xip.xbgr.ao)
  let ii2 = i(v.xip.xbgr.vi)
  let vv = {$voltage_run}.vv
  let iv = {$voltage_run}.iv
  let tian = -1/(1-1/(2*(iv*vi2-vv*ii2)+vv+ii2))
  let loopgain = tian
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac ugf_hz when gain_db=0
  meas ac phase_at_ugf find phase_deg at=ugf_hz
  let pm_deg = 180 + phase_at_ugf
  meas ac f180 when phase_deg=-180
  meas ac gain_at_f180 find gain_db at=f180
  let gm_db = -gain_at_f180
  meas ac dc_gain_db find gain_db at=10
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "gm_db = $&gm_db"
  echo "loop_dc_gain_db = $&dc_gain_db"
end
.endc
.end
