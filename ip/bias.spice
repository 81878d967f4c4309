* Divider to VB and VREF-referred bias currents
.subckt bias VDD VSS VREF VB NB VCG

* divider, 3 over 23 units of 24.7 kOhm (VB = 0.870 VREF), centres VREF at code 7
XRA1 VREF A1 VSS rppd w=1u l=96u
XRA2 A1 A2 VSS rppd w=1u l=96u
XRA3 A2 VB VSS rppd w=1u l=96u
XRB1 VB B1 VSS rppd w=1u l=96u
XRB2 B1 B2 VSS rppd w=1u l=96u
XRB3 B2 B3 VSS rppd w=1u l=96u
XRB4 B3 B4 VSS rppd w=1u l=96u
XRB5 B4 B5 VSS rppd w=1u l=96u
XRB6 B5 B6 VSS rppd w=1u l=96u
XRB7 B6 B7 VSS rppd w=1u l=96u
XRB8 B7 B8 VSS rppd w=1u l=96u
XRB9 B8 B9 VSS rppd w=1u l=96u
XRB10 B9 B10 VSS rppd w=1u l=96u
XRB11 B10 B11 VSS rppd w=1u l=96u
XRB12 B11 B12 VSS rppd w=1u l=96u
XRB13 B12 B13 VSS rppd w=1u l=96u
XRB14 B13 B14 VSS rppd w=1u l=96u
XRB15 B14 B15 VSS rppd w=1u l=96u
XRB16 B15 B16 VSS rppd w=1u l=96u
XRB17 B16 B17 VSS rppd w=1u l=96u
XRB18 B17 B18 VSS rppd w=1u l=96u
XRB19 B18 B19 VSS rppd w=1u l=96u
XRB20 B19 VSS VSS rppd w=1u l=96u

* reference current, 0.87 uA at tt from VREF through 25 units into the diode
XRR1 VREF R1 VSS rppd w=1u l=96u
XRR2 R1 R2 VSS rppd w=1u l=96u
XRR3 R2 R3 VSS rppd w=1u l=96u
XRR4 R3 R4 VSS rppd w=1u l=96u
XRR5 R4 R5 VSS rppd w=1u l=96u
XRR6 R5 R6 VSS rppd w=1u l=96u
XRR7 R6 R7 VSS rppd w=1u l=96u
XRR8 R7 R8 VSS rppd w=1u l=96u
XRR9 R8 R9 VSS rppd w=1u l=96u
XRR10 R9 R10 VSS rppd w=1u l=96u
XRR11 R10 R11 VSS rppd w=1u l=96u
XRR12 R11 R12 VSS rppd w=1u l=96u
XRR13 R12 R13 VSS rppd w=1u l=96u
XRR14 R13 R14 VSS rppd w=1u l=96u
XRR15 R14 R15 VSS rppd w=1u l=96u
XRR16 R15 R16 VSS rppd w=1u l=96u
XRR17 R16 R17 VSS rppd w=1u l=96u
XRR18 R17 R18 VSS rppd w=1u l=96u
XRR19 R18 R19 VSS rppd w=1u l=96u
XRR20 R19 R20 VSS rppd w=1u l=96u
XRR21 R20 R21 VSS rppd w=1u l=96u
XRR22 R21 R22 VSS rppd w=1u l=96u
XRR23 R22 R23 VSS rppd w=1u l=96u
XRR24 R23 R24 VSS rppd w=1u l=96u
XRR25 R24 NB VSS rppd w=1u l=96u
XMNR NB NB VSS VSS sg13_hv_nmos w=4u l=2u

* cascode gate current, a copy of the reference through a PMOS mirror into VCG
XMNC PC NB VSS VSS sg13_hv_nmos w=4u l=2u
XMPC PC PC VDD VDD sg13_hv_pmos w=2u l=4u
XMPG VCG PC VDD VDD sg13_hv_pmos w=2u l=4u

.ends bias
