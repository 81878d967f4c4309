* Brokaw core: npn13G2 pair, R1, tapped R2 with trim switches, heaters
.subckt core C1 C2 VB VSS VSSH HC HN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15

* Q1, four units, one instance each so every unit draws its own mismatch
XQ1_1 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_2 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_3 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_4 C1 VB E VSS npn13G2 Nx=1 selft=0

* Q2, 32 units (ratio 8)
XQ2_1 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_2 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_3 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_4 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_5 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_6 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_7 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_8 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_9 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_10 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_11 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_12 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_13 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_14 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_15 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_16 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_17 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_18 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_19 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_20 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_21 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_22 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_23 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_24 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_25 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_26 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_27 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_28 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_29 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_30 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_31 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_32 C2 VB E2 VSS npn13G2 Nx=1 selft=0

* R1, 18 units of 1.46 kOhm (26 kOhm, 2 uA a branch at VT ln 8)
XR1_1 E2 R1_1 VSS rppd w=2u l=11u
XR1_2 R1_1 R1_2 VSS rppd w=2u l=11u
XR1_3 R1_2 R1_3 VSS rppd w=2u l=11u
XR1_4 R1_3 R1_4 VSS rppd w=2u l=11u
XR1_5 R1_4 R1_5 VSS rppd w=2u l=11u
XR1_6 R1_5 R1_6 VSS rppd w=2u l=11u
XR1_7 R1_6 R1_7 VSS rppd w=2u l=11u
XR1_8 R1_7 R1_8 VSS rppd w=2u l=11u
XR1_9 R1_8 R1_9 VSS rppd w=2u l=11u
XR1_10 R1_9 R1_10 VSS rppd w=2u l=11u
XR1_11 R1_10 R1_11 VSS rppd w=2u l=11u
XR1_12 R1_11 R1_12 VSS rppd w=2u l=11u
XR1_13 R1_12 R1_13 VSS rppd w=2u l=11u
XR1_14 R1_13 R1_14 VSS rppd w=2u l=11u
XR1_15 R1_14 R1_15 VSS rppd w=2u l=11u
XR1_16 R1_15 R1_16 VSS rppd w=2u l=11u
XR1_17 R1_16 R1_17 VSS rppd w=2u l=11u
XR1_18 R1_17 E VSS rppd w=2u l=11u

* R2 upper part, 56 units down to tap 15
XR2_1 E R2_1 VSS rppd w=2u l=11u
XR2_2 R2_1 R2_2 VSS rppd w=2u l=11u
XR2_3 R2_2 R2_3 VSS rppd w=2u l=11u
XR2_4 R2_3 R2_4 VSS rppd w=2u l=11u
XR2_5 R2_4 R2_5 VSS rppd w=2u l=11u
XR2_6 R2_5 R2_6 VSS rppd w=2u l=11u
XR2_7 R2_6 R2_7 VSS rppd w=2u l=11u
XR2_8 R2_7 R2_8 VSS rppd w=2u l=11u
XR2_9 R2_8 R2_9 VSS rppd w=2u l=11u
XR2_10 R2_9 R2_10 VSS rppd w=2u l=11u
XR2_11 R2_10 R2_11 VSS rppd w=2u l=11u
XR2_12 R2_11 R2_12 VSS rppd w=2u l=11u
XR2_13 R2_12 R2_13 VSS rppd w=2u l=11u
XR2_14 R2_13 R2_14 VSS rppd w=2u l=11u
XR2_15 R2_14 R2_15 VSS rppd w=2u l=11u
XR2_16 R2_15 R2_16 VSS rppd w=2u l=11u
XR2_17 R2_16 R2_17 VSS rppd w=2u l=11u
XR2_18 R2_17 R2_18 VSS rppd w=2u l=11u
XR2_19 R2_18 R2_19 VSS rppd w=2u l=11u
XR2_20 R2_19 R2_20 VSS rppd w=2u l=11u
XR2_21 R2_20 R2_21 VSS rppd w=2u l=11u
XR2_22 R2_21 R2_22 VSS rppd w=2u l=11u
XR2_23 R2_22 R2_23 VSS rppd w=2u l=11u
XR2_24 R2_23 R2_24 VSS rppd w=2u l=11u
XR2_25 R2_24 R2_25 VSS rppd w=2u l=11u
XR2_26 R2_25 R2_26 VSS rppd w=2u l=11u
XR2_27 R2_26 R2_27 VSS rppd w=2u l=11u
XR2_28 R2_27 R2_28 VSS rppd w=2u l=11u
XR2_29 R2_28 R2_29 VSS rppd w=2u l=11u
XR2_30 R2_29 R2_30 VSS rppd w=2u l=11u
XR2_31 R2_30 R2_31 VSS rppd w=2u l=11u
XR2_32 R2_31 R2_32 VSS rppd w=2u l=11u
XR2_33 R2_32 R2_33 VSS rppd w=2u l=11u
XR2_34 R2_33 R2_34 VSS rppd w=2u l=11u
XR2_35 R2_34 R2_35 VSS rppd w=2u l=11u
XR2_36 R2_35 R2_36 VSS rppd w=2u l=11u
XR2_37 R2_36 R2_37 VSS rppd w=2u l=11u
XR2_38 R2_37 R2_38 VSS rppd w=2u l=11u
XR2_39 R2_38 R2_39 VSS rppd w=2u l=11u
XR2_40 R2_39 R2_40 VSS rppd w=2u l=11u
XR2_41 R2_40 R2_41 VSS rppd w=2u l=11u
XR2_42 R2_41 R2_42 VSS rppd w=2u l=11u
XR2_43 R2_42 R2_43 VSS rppd w=2u l=11u
XR2_44 R2_43 R2_44 VSS rppd w=2u l=11u
XR2_45 R2_44 R2_45 VSS rppd w=2u l=11u
XR2_46 R2_45 R2_46 VSS rppd w=2u l=11u
XR2_47 R2_46 R2_47 VSS rppd w=2u l=11u
XR2_48 R2_47 R2_48 VSS rppd w=2u l=11u
XR2_49 R2_48 R2_49 VSS rppd w=2u l=11u
XR2_50 R2_49 R2_50 VSS rppd w=2u l=11u
XR2_51 R2_50 R2_51 VSS rppd w=2u l=11u
XR2_52 R2_51 R2_52 VSS rppd w=2u l=11u
XR2_53 R2_52 R2_53 VSS rppd w=2u l=11u
XR2_54 R2_53 R2_54 VSS rppd w=2u l=11u
XR2_55 R2_54 R2_55 VSS rppd w=2u l=11u
XR2_56 R2_55 T15 VSS rppd w=2u l=11u

* R2 trim segments, one unit each, tap k has k segments below it
XRS15 T15 T14 VSS rppd w=2u l=11u
XRS14 T14 T13 VSS rppd w=2u l=11u
XRS13 T13 T12 VSS rppd w=2u l=11u
XRS12 T12 T11 VSS rppd w=2u l=11u
XRS11 T11 T10 VSS rppd w=2u l=11u
XRS10 T10 T9 VSS rppd w=2u l=11u
XRS9 T9 T8 VSS rppd w=2u l=11u
XRS8 T8 T7 VSS rppd w=2u l=11u
XRS7 T7 T6 VSS rppd w=2u l=11u
XRS6 T6 T5 VSS rppd w=2u l=11u
XRS5 T5 T4 VSS rppd w=2u l=11u
XRS4 T4 T3 VSS rppd w=2u l=11u
XRS3 T3 T2 VSS rppd w=2u l=11u
XRS2 T2 T1 VSS rppd w=2u l=11u
XRS1 T1 VSS VSS rppd w=2u l=11u

* tap switches, 200 Ohm on at ss, -20 C and VDDD 1.08 V, a seventh of a segment
XS1 T1 TAP1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS2 T2 TAP2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS3 T3 TAP3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS4 T4 TAP4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS5 T5 TAP5 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS6 T6 TAP6 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS7 T7 TAP7 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS8 T8 TAP8 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS9 T9 TAP9 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS10 T10 TAP10 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS11 T11 TAP11 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS12 T12 TAP12 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS13 T13 TAP13 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS14 T14 TAP14 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS15 T15 TAP15 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* heaters, diode connected, two stacked on each side of the pair
* Stacked two high, the heaters take 1.7 V of the supply and the driver only the rest.
XH1 HC HC HM1 VSS npn13G2 Nx=1 selft=0
XH2 HM1 HM1 VSSH VSS npn13G2 Nx=1 selft=0
XH3 HC HC HM2 VSS npn13G2 Nx=1 selft=0
XH4 HM2 HM2 VSSH VSS npn13G2 Nx=1 selft=0
XH5 HC HC HM3 VSS npn13G2 Nx=1 selft=0
XH6 HM3 HM3 VSSH VSS npn13G2 Nx=1 selft=0
XH7 HC HC HM4 VSS npn13G2 Nx=1 selft=0
XH8 HM4 HM4 VSSH VSS npn13G2 Nx=1 selft=0

* steered near heaters, single units around the pair, each diode connected
* Nx=1, the kit's drawn cell: 16 share about 34 mA, 2.1 mA each at typical, just under IKF
XHN1 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN2 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN3 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN4 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN5 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN6 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN7 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN8 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN9 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN10 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN11 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN12 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN13 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN14 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN15 HN HN VSSH VSS npn13G2 Nx=1 selft=0
XHN16 HN HN VSSH VSS npn13G2 Nx=1 selft=0

.ends core
