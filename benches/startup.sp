* syltrimref start-up: VDD and VDDD ramp in 10 us, and VDDD 100 us late

.include ip/bgr.spice
.include ip/syltrimref.spice

.param code=7 heat=0 vddd_delay=0 powered=1
VDDS vdds 0 pwl(0 {powered*vdd} 10u {vdd})
RDD vdds vdd 1
VDDDS vddds 0 pwl(0 {powered*vddd} {vddd_delay+1n} {powered*vddd} {vddd_delay+10u} {vddd})
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
.include benches/static_code.inc
.include benches/nodeset.inc
.include benches/adc_load.inc
Xip vdd vss vssh vddd vref a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 ah syltrimref
.options method=gear

.control
* live DC value at this code, corner and temperature, with the supplies up
op
let vlive = v(vref)
echo "vref_live_v = $&vlive"
set live = "$&vlive"

alterparam powered = 0
reset
tran 20n 200u uic
meas tran v50 avg v(vref) from=49u to=50u
meas tran vend avg v(vref) from=190u to=200u
let error_pct = 100*abs(v50-$live)/$live
let final_error_pct = 100*abs(vend-$live)/$live
echo "error_pct = $&error_pct"
echo "final_error_pct = $&final_error_pct"

alterparam vddd_delay = 100u
reset
tran 20n 200u uic
meas tran vlate avg v(vref) from=149u to=150u
meas tran vbefore avg v(vref) from=89u to=90u
let late_error_pct = 100*abs(vlate-$live)/$live
echo "late_error_pct = $&late_error_pct"
echo "before_vddd_v = $&vbefore"
.endc
.end
