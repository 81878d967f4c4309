* Start-up: injects into VREF until the bias current flows
.subckt startup VDD VSS VREF NB

* detector, four units of the bias diode
* The pull-up reaches 1.0 uA at ss, 3.6 V and -20 C, more than one unit of the bias carries
* there, so a single unit left the injector on in the live state.
XMD A NB VSS VSS sg13_hv_nmos w=16u l=2u

* weak pull-up, 0.6 uA at tt
XMU A VSS VDD VDD sg13_hv_pmos w=0.3u l=40u

* injector, follower from VDD while A is high, long to hold it near 10 uA
XMI VDD A VREF VSS sg13_hv_nmos w=1u l=8u

.ends startup
