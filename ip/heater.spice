* syltrimref heater driver

.subckt heater VDD VSS VSSH VREF HEAT HC

* enable, inverted onto VDD
* 1u/0.5u: sinks the weak pull-up with a wide margin
XMS1 sw1 HEAT VSS VSS sg13_lv_nmos w=1u l=0.5u
* 2u/0.5u: its gate sits on VREF so that sw1 stays below 0.8 V and the thin-oxide switch never sees VDD
XMC1 heat_b VREF sw1 VSS sg13_hv_nmos w=2u l=0.5u
* 0.5u/40u: always-on pull-up, long to hold its on current to a few uA
XMPL heat_b VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
* 2u/0.5u and 1u/0.5u: plain inverter, no static current in either state
XMPI enable heat_b VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNI enable heat_b VSS VSS sg13_hv_nmos w=1u l=0.5u
* 4u/0.5u: returns the mirror gate to VDD within about 30 ns
XMPU gate enable VDD VDD sg13_hv_pmos w=4u l=0.5u

* VREF filter, 100 kOhm and 5 pF (320 kHz)
* Kept as a snubber on VREF rather than as a filter. Seen from VREF it is 100 kOhm to ground
* near 2 MHz, where the main loop's gain margin is set, and without it that margin at fast_hot
* fell by about 0.25 dB.
XRF1 VREF rf1 VSS rppd w=1u l=96u
XRF2 rf1 rf2 VSS rppd w=1u l=96u
XRF3 rf2 rf3 VSS rppd w=1u l=96u
XRF4 rf3 vref_filtered VSS rppd w=1u l=96u
XCF vref_filtered VSS cap_cmim w=57.7u l=57.7u

* error amplifier
* 4u/2u: near weak inversion at 4 uA for gm, long for matching
XMN1 diode fb tail VSS sg13_hv_nmos w=4u l=2u
XMN2 gate vref_filtered tail VSS sg13_hv_nmos w=4u l=2u
* 1.5u/1u: same current density as the mirror unit, so the output rests at the mirror's gate voltage
XMP1 diode diode VDD VDD sg13_hv_pmos w=1.5u l=1u
XMP2 gate diode VDD VDD sg13_hv_pmos w=1.5u l=1u
* 2 pF to VDD: puts the crossover near 9 MHz, for 75 deg with the mirror poles
XCC gate VDD cap_cmim w=36.5u l=36.5u
* about 40k: 7 to 9 uA of tail from the 0.3 V left under the pair
XRT tail tail_sw VSS rppd w=1u l=154u
* 2u/0.5u: small drop at the tail current
XMST tail_sw HEAT VSS VSS sg13_lv_nmos w=2u l=0.5u

* reference branch
* 8u/1u: mirror unit at 22 uA
XMPR fb gate VDD VDD sg13_hv_pmos w=8u l=1u
* about 54k for 22 uA, 1/40 of the heater current
* The rppd corners move the power by +10.6 % (fast) and -8.5 % (slow), both inside the 15 %
* of the specification, so typical is set to 1.50 mW.
* returned to VSSH, so its current leaves the core's ground when the heater turns on
XRR fb VSSH VSS rppd w=2u l=414u

* heater source
* 40 fingers of the 8u/1u unit, 0.89 mA at typical
* The stacked heaters leave it 0.97 V at 2.7 V and -20 C (ss), against a saturation voltage
* of 0.27 V. Its drain sits 0.5 V above the reference unit's, which the sizing of XRR absorbs.
XMPO HC gate VDD VDD sg13_hv_pmos w=320u l=1u ng=40

.ends heater
