* Two-stage error amplifier with indirect Miller compensation
.subckt amp VDD VSS INP INN OUT CL NB

* input pair, long channel and degenerated to keep gm and Cc small
XM1 N1 INN S1 VSS sg13_hv_nmos w=2u l=8u
XM2 X INP S2 VSS sg13_hv_nmos w=2u l=8u

* degeneration, 10 units of 24.7 kOhm a side, gm falls 2.5 times
* The mirror's own pole (M3C into CM) then sits ten times above the loop's unity gain.
XRS1_1 S1 SA1 VSS rppd w=1u l=96u
XRS1_2 SA1 SA2 VSS rppd w=1u l=96u
XRS1_3 SA2 SA3 VSS rppd w=1u l=96u
XRS1_4 SA3 SA4 VSS rppd w=1u l=96u
XRS1_5 SA4 SA5 VSS rppd w=1u l=96u
XRS1_6 SA5 SA6 VSS rppd w=1u l=96u
XRS1_7 SA6 SA7 VSS rppd w=1u l=96u
XRS1_8 SA7 SA8 VSS rppd w=1u l=96u
XRS1_9 SA8 SA9 VSS rppd w=1u l=96u
XRS1_10 SA9 T VSS rppd w=1u l=96u
XRS2_1 S2 SB1 VSS rppd w=1u l=96u
XRS2_2 SB1 SB2 VSS rppd w=1u l=96u
XRS2_3 SB2 SB3 VSS rppd w=1u l=96u
XRS2_4 SB3 SB4 VSS rppd w=1u l=96u
XRS2_5 SB4 SB5 VSS rppd w=1u l=96u
XRS2_6 SB5 SB6 VSS rppd w=1u l=96u
XRS2_7 SB6 SB7 VSS rppd w=1u l=96u
XRS2_8 SB7 SB8 VSS rppd w=1u l=96u
XRS2_9 SB8 SB9 VSS rppd w=1u l=96u
XRS2_10 SB9 T VSS rppd w=1u l=96u

* tail, two units of the bias diode
XMT T NB VSS VSS sg13_hv_nmos w=8u l=2u

* PMOS mirror, wide swing, gates on the diode-side cascode drain
XM3 S3 N1 VDD VDD sg13_hv_pmos w=2u l=8u
XM4 S4 N1 VDD VDD sg13_hv_pmos w=2u l=8u
XM3C N1 VPC S3 VDD sg13_hv_pmos w=4u l=1u
XM4C X VPC S4 VDD sg13_hv_pmos w=4u l=1u

* cascode gate, a copy of M3, which leaves M3 and M4 only 0.31 V at tt, at the edge of triode
XMPB VPC VPC VDD VDD sg13_hv_pmos w=2u l=8u
XMNB VPC NB VSS VSS sg13_hv_nmos w=4u l=2u

* output stage, class A
* M7 sinks four units of the bias diode (3.6 uA), so M6 stands at 8.1 uA at tt.
* The rectified sampling ripple falls with M6's standing current.
XM6 OUT X VDD VDD sg13_hv_pmos w=20u l=1u
XM7 OUT NB VSS VSS sg13_hv_nmos w=16u l=2u

* compensation into the cascode source, and its twin on the diode side
* so that supply ripple on S3 and S4 cancels in the mirror
* Cc is only 1.5 pF so that the inner loop through Cc stays slow against the
* 1 MHz sampling load. A faster one refills VREF in short bursts, which M6
* rectifies (see the design notes).
XCC OUT S4 cap_cmim w=31.6u l=31.6u
XCM S3 VSS cap_cmim w=31.6u l=31.6u

* load capacitor on VREF, 200 pF, halves the sampling step and slows the inner loop
XCL CL VSS cap_cmim w=365u l=365u

.ends amp
