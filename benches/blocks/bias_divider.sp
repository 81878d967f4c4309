bias alone: divider ratio and bias currents with VREF forced
* VCG held one VGS above VREF, where the load's gate diode keeps it

VDD vdd 0 {vdd}
VREF vref 0 1.2
VCG vcg 0 2.0
XDUT vdd 0 vref vb nb vcg bias

.control
op
let vb_ratio = v(vb) / v(vref)
let nb_v = v(nb)
let vcg_ua = 1e6 * i(VCG)
echo "vb_ratio = $&vb_ratio"
echo "nb_v = $&nb_v"
echo "vcg_ua = $&vcg_ua"
.endc
.end
