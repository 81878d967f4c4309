* Start-up: injects into VREF until the bias current flows
.subckt startup VDD VSS VREF NB

* detector, a copy of the bias diode; sinks 1 uA once the loop is up
XMD A NB VSS VSS sg13_hv_nmos w=4u l=2u

* weak pull-up, 0.6 uA at tt, loses to the detector above about 70 % of the bias
XMU A VSS VDD VDD sg13_hv_pmos w=0.3u l=40u

* injector, follower from VDD while A is high, long to hold it near 10 uA
XMI VDD A VREF VSS sg13_hv_nmos w=1u l=8u

.ends startup
