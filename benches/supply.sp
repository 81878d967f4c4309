* syltrimref supply current, heater off, sequencer idle, sampling load running
.include ip/bgr.spice
.include ip/syltrimref.spice

.param code=7 heat=0 steering=0
VDDS vdds 0 pwl(0 0 10u {vdd})
RDD vdds vdd 1
VDDDS vddds 0 pwl(0 0 10u {vddd})
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
.include benches/static_code.inc
.include benches/steer_pins.inc
.include benches/adc_load.inc
Xip vdd vss vssh vddd vref a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 ah as ast syltrimref
.options method=gear

.control
tran 20n 120u uic
meas tran idd avg i(VDDS) from=100u to=120u
meas tran iddd avg i(VDDDS) from=100u to=120u
let idd_ua = -1e6*(idd+iddd)
echo "idd_ua = $&idd_ua"
.endc
.end
