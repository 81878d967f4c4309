* load alone: the two load drops with equal collector currents, VREF forced
VDD vdd 0 {vdd}
VVREF vref 0 1.2

* The bias block's gate current, a copy of its 0.87 uA reference, is fed from an ideal source here
* because the bias block is not part of this bench. Without it MG carries no current and both
* cascodes are off.
IVCG vdd vcg 0.87u

* each collector sinks the core's 2 uA, so the cascodes pass equal currents and the loads alone
* set the two drops
IC1 c1 0 2u
IC2 c2 0 2u

XDUT vdd 0 c1 c2 d1 d2 vcg vref load

.control
op
let drop_v = v(vdd) - v(d1)
let drop_ratio = drop_v / (v(vdd) - v(d2))
let headroom_v = v(d1) - v(c1)
echo "drop_ratio = $&drop_ratio"
echo "drop_v = $&drop_v"
echo "headroom_v = $&headroom_v"
.endc
.end
