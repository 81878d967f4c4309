* core alone: collector currents with VB forced near its working point, codes 0 and 15
* heaters idle: HC, HN and VSSH at ground
VVB vb 0 1.04
VDDD vddd 0 {vddd}

* code 0, every tap off
VC1A c1a 0 1.2
VC2A c2a 0 1.2
XA c1a c2a vb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 core

* code 15, tap 15 on
VC1B c1b 0 1.2
VC2B c2b 0 1.2
XB c1b c2b vb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddd core

.control
op
let ic1_code0 = -i(VC1A)
let ic2_code0 = -i(VC2A)
let ic1_code15 = -i(VC1B)
let ic2_code15 = -i(VC2B)
let ratio_code0 = ic1_code0 / ic2_code0
let ratio_code15 = ic1_code15 / ic2_code15
let sum_code0_ua = 1e6 * (ic1_code0 + ic2_code0)
let sum_code15_ua = 1e6 * (ic1_code15 + ic2_code15)
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code15 = $&ratio_code15"
echo "sum_code0_ua = $&sum_code0_ua"
echo "sum_code15_ua = $&sum_code15_ua"
.endc
.end
