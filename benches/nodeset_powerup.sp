* syltrimref power-up at code 7, source of the operating-point hints (heat is set by the caller)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/core.spice
.include ../ip/load.spice
.include ../ip/amp.spice
.include ../ip/bias.spice
.include ../ip/startup.spice
.include ../ip/heater.spice
.include ../ip/wires.spice
.include ../ip/tapbuf.spice
.include ../ip/bgr.spice
.include ../ip/syltrimref.spice

.param code=7 heat=0
VDDS vdds 0 pwl 0 0 10u {vdd}
RDD vdds vdd 1
VDDDS vddds 0 pwl 0 0 10u {vddd}
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
.include static_code.inc
Xip vdd vss vssh vddd vref a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 ah syltrimref
RADC vref 0 500k
XCADC vref 0 cap_cmim w=36.5u l=36.5u
.options method=gear reltol=1e-4 rshunt=1e14 itl1=1000

.control
tran 0.1u 300u 299u uic
set filetype=ascii
write powerup.raw
let vref_end = v(vref)[length(v(vref))-1]
echo "vref_end_v = $&vref_end"
.endc
.end
