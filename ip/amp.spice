* Two-stage error amplifier with indirect Miller compensation
.subckt amp VDD VSS INP INN OUT CL NB

* input pair, long channel to keep gm and Cc small
XM1 N1 INN T VSS sg13_hv_nmos w=2u l=8u
XM2 X INP T VSS sg13_hv_nmos w=2u l=8u

* tail, two units of the bias diode (2 uA)
XMT T NB VSS VSS sg13_hv_nmos w=8u l=2u

* PMOS mirror, wide swing, gates on the diode-side cascode drain
XM3 S3 N1 VDD VDD sg13_hv_pmos w=2u l=8u
XM4 S4 N1 VDD VDD sg13_hv_pmos w=2u l=8u
XM3C N1 VPC S3 VDD sg13_hv_pmos w=4u l=1u
XM4C X VPC S4 VDD sg13_hv_pmos w=4u l=1u

* cascode gate, a copy of M3 so M3 and M4 keep 0.4 V across them
XMPB VPC VPC VDD VDD sg13_hv_pmos w=2u l=8u
XMNB VPC NB VSS VSS sg13_hv_nmos w=4u l=2u

* output stage, weak inversion for gm at 5 uA
XM6 OUT X VDD VDD sg13_hv_pmos w=20u l=1u
XM7 OUT NB VSS VSS sg13_hv_nmos w=8u l=2u

* compensation into the cascode source, and its twin on the diode side
* so that supply ripple on S3 and S4 cancels in the mirror
XCC OUT S4 cap_cmim w=80u l=80u
XCM S3 VSS cap_cmim w=80u l=80u

* load capacitor on VREF
XCL CL VSS cap_cmim w=258u l=258u

.ends amp
