* syltrimref steered heater driver

.subckt steer VDD VSS VSSH VREF STEN STEER HN

* enable, shifted onto VDD
* The pull-downs are hv NMOS driven straight from the VDDD-level inputs, so no cascode gate sits on
* VREF and the level shifters' swing never couples into it.
* 2u/0.5u: sinks the weak pull-up at 1.08 V on its gate
XMSE sten_pulled STEN VSS VSS sg13_hv_nmos w=2u l=0.5u
* 0.5u/40u: always-on pull-up, long to hold its on current near 1 uA
XMPLE sten_pulled VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
* 2u/0.5u and 1u/0.5u: plain inverter, no static current in either state
XMPIE enable sten_pulled VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNIE enable sten_pulled VSS VSS sg13_hv_nmos w=1u l=0.5u
* 20u/0.5u: returns the source's gate to VDD within about 50 ns
XMPU gate enable VDD VDD sg13_hv_pmos w=20u l=0.5u

* steering input, shifted onto VDD
* Every NMOS source on the steering path returns to VSSH. The pull-up's current flows only while
* STEER is high and the switch gates' charge moves at every edge, and neither belongs in the core's
* ground, where it would read as a synchronous term.
* 2u/0.5u each: the series STEN device keeps the branch dead while the block is off
XMLS steer_pulled STEER steer_series VSS sg13_hv_nmos w=2u l=0.5u
XMLE steer_series STEN VSSH VSS sg13_hv_nmos w=2u l=0.5u
* 0.5u/40u: as the enable's pull-up
XMPLS steer_pulled VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
* 2u/0.5u and 1u/0.5u: squares up the slow rise of steer_pulled
XMPI1 steer_vdd steer_pulled VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNI1 steer_vdd steer_pulled VSSH VSS sg13_hv_nmos w=1u l=0.5u
XMPI2 steer_inverted steer_vdd VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNI2 steer_inverted steer_vdd VSSH VSS sg13_hv_nmos w=1u l=0.5u

* switch gate drivers
* 20u/0.5u up and 1u/2u down: each switch turns on in about 5 ns and off over about 30 ns, so both
* conduct through every edge and the source's drain never flies up to VDD
XMPGN gate_near steer_inverted VDD VDD sg13_hv_pmos w=20u l=0.5u
XMNGN gate_near steer_inverted VSSH VSS sg13_hv_nmos w=1u l=2u
XMPGD gate_dump steer_vdd VDD VDD sg13_hv_pmos w=20u l=0.5u
XMNGD gate_dump steer_vdd VSSH VSS sg13_hv_nmos w=1u l=2u

* VREF filter, 100 kOhm and 5 pF, as in the heater driver
XRF1 VREF rf1 VSS rppd w=1u l=96u
XRF2 rf1 rf2 VSS rppd w=1u l=96u
XRF3 rf2 rf3 VSS rppd w=1u l=96u
XRF4 rf3 vref_filtered VSS rppd w=1u l=96u
XCF vref_filtered VSS cap_cmim w=57.7u l=57.7u

* error amplifier
* 4u/2u: near weak inversion at 4 uA for gm, long for matching
XMN1 diode fb tail VSS sg13_hv_nmos w=4u l=2u
XMN2 gate vref_filtered tail VSS sg13_hv_nmos w=4u l=2u
* 1.5u/1u: as in the heater driver, 2 mV of systematic offset at fb
XMP1 diode diode VDD VDD sg13_hv_pmos w=1.5u l=1u
XMP2 gate diode VDD VDD sg13_hv_pmos w=1.5u l=1u
* about 40k: 7 to 9 uA of tail from the 0.3 V left under the pair
XRT tail tail_sw VSS rppd w=1u l=154u
* 2u/0.5u: small drop at the tail current
XMST tail_sw STEN VSS VSS sg13_lv_nmos w=2u l=0.5u

* reference branch
* two 10u/0.5u fingers, 1/100 of the source, so the reference costs 1 % of the heater current
XMPR fb gate VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2
* about 3.5k for 0.34 mA, 4u wide so it carries 85 uA/um
* returned to VSSH, so its current leaves the core's ground
XRR fb VSSH VSS rppd w=4u l=52u

* heater source
* 200 fingers of the 10u/0.5u unit, 34 mA at typical with VSG near 1.35 V, and at 2.7 V still about
* 1.5 V of VSD against under 0.5 V of saturation voltage
XMPO source gate VDD VDD sg13_hv_pmos w=2000u l=0.5u ng=200

* off-state bleeders, 0.5u/80u, about 0.45 uA each while STEN is low
* Off and unbiased, the heaters' nodes floated near zero volts on leakage, and ngspice then needed
* gmin stepping at every operating point of the whole reference. A small forward bias keeps them
* at a defined voltage, about 0.6 V, through VSSH.
XMBS source enable VDD VDD sg13_hv_pmos w=0.5u l=80u
XMBN HN enable VDD VDD sg13_hv_pmos w=0.5u l=80u

* steering switches
* 800u/0.45u: 3 Ohm at typical and 4.4 Ohm at ss and -20 C. The gate drive is VDD less the heater
* voltage, so the switch sets the headroom; this width holds the current down to 2.5 V at ss and -20 C.
XSN HN gate_near source VSS sg13_hv_nmos w=800u l=0.45u ng=40
XSD dump gate_dump source VSS sg13_hv_nmos w=800u l=0.45u ng=40

* dump heaters, the near heaters' count and size so both positions load the source alike
* 16 of Nx=1, eight at each dump site: 2.1 mA each at typical, just under IKF, with VBE near
* 0.9 V. Nx=1 because the kit's drawn npn13G2 cell, which the core uses, has one emitter.
XD1 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD2 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD3 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD4 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD5 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD6 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD7 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD8 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD9 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD10 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD11 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD12 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD13 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD14 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD15 dump dump VSSH VSS npn13G2 Nx=1 selft=0
XD16 dump dump VSSH VSS npn13G2 Nx=1 selft=0

.ends steer
