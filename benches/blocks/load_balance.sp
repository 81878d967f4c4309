* load alone: load currents with VREF forced and both collectors held just below it
VDD vdd 0 {vdd}
VVREF vref 0 1.2

* The bias block's gate current, a copy of its 0.87 uA reference, is fed from an ideal source here
* because the bias block is not part of this bench. Without it MG carries no current and both
* cascodes are off.
IVCG vdd vcg 0.87u

* collectors at 1.19 V, each through its own zero-volt source
VCOL col 0 1.19
VC1 col c1 0
VC2 col c2 0

XDUT vdd 0 c1 c2 d1 d2 vcg vref load

.control
op
let id1 = i(VC1)
let id2 = i(VC2)
let ratio = id1 / id2
let headroom_v = v(d1) - v(c1)
echo "ratio = $&ratio"
echo "headroom_v = $&headroom_v"
.endc
.end
