* syltrimref supply rejection at 1 kHz, codes 0 and 15
.include ip/bgr.spice
.include ip/syltrimref.spice

.param code=0 heat=0
VDDS vdds 0 dc {vdd} ac 1
RDD vdds vdd 1
VDDDS vddds 0 {vddd}
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
.include benches/static_code.inc
.include benches/nodeset.inc
Xip vdd vss vssh vddd vref a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 ah syltrimref

* sampling load, average 2.4 uA and the 2 pF
RADC vref 0 500k
XCADC vref 0 cap_cmim w=36.5u l=36.5u

.control
foreach c 0 15
  alterparam code = $c
  reset
  ac dec 10 100 10meg
  let rejection = -db(v(vref))
  meas ac psrr_db find rejection at=1k
  meas ac psrr_100k_db find rejection at=100k
end
.endc
.end
