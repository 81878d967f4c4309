* Collector loads and hv cascodes of the core
.subckt load VDD VSS C1 C2 D1 D2 VCG VREF

* loads, 10 units of 24.7 kOhm each, 0.49 V at 2 uA
XRL1_1 VDD L1_1 VSS rppd w=1u l=96u
XRL1_2 L1_1 L1_2 VSS rppd w=1u l=96u
XRL1_3 L1_2 L1_3 VSS rppd w=1u l=96u
XRL1_4 L1_3 L1_4 VSS rppd w=1u l=96u
XRL1_5 L1_4 L1_5 VSS rppd w=1u l=96u
XRL1_6 L1_5 L1_6 VSS rppd w=1u l=96u
XRL1_7 L1_6 L1_7 VSS rppd w=1u l=96u
XRL1_8 L1_7 L1_8 VSS rppd w=1u l=96u
XRL1_9 L1_8 L1_9 VSS rppd w=1u l=96u
XRL1_10 L1_9 D1 VSS rppd w=1u l=96u
XRL2_1 VDD L2_1 VSS rppd w=1u l=96u
XRL2_2 L2_1 L2_2 VSS rppd w=1u l=96u
XRL2_3 L2_2 L2_3 VSS rppd w=1u l=96u
XRL2_4 L2_3 L2_4 VSS rppd w=1u l=96u
XRL2_5 L2_4 L2_5 VSS rppd w=1u l=96u
XRL2_6 L2_5 L2_6 VSS rppd w=1u l=96u
XRL2_7 L2_6 L2_7 VSS rppd w=1u l=96u
XRL2_8 L2_7 L2_8 VSS rppd w=1u l=96u
XRL2_9 L2_8 L2_9 VSS rppd w=1u l=96u
XRL2_10 L2_9 D2 VSS rppd w=1u l=96u

* cascodes, hold the collectors near VREF so VCE stays below 1 V
XMC1 D1 VCG C1 VSS sg13_hv_nmos w=4u l=1u
XMC2 D2 VCG C2 VSS sg13_hv_nmos w=4u l=1u

* gate bias, one VGS above VREF; same size as the cascodes
XMG VCG VCG VREF VSS sg13_hv_nmos w=4u l=1u

.ends load
