* Estimated wire loads of the macro's nets
* The core's own ports carry its extracted wiring, so they have no estimate here.
.subckt wires VSS VREF D1 D2 VCG NB HEAT STEN STEER

* long runs across the macro
XCVREF VREF VSS cparasitic c=60f
XCNB NB VSS cparasitic c=30f
XCVCG VCG VSS cparasitic c=20f
XCD1 D1 VSS cparasitic c=20f
XCD2 D2 VSS cparasitic c=20f
XCHEAT HEAT VSS cparasitic c=20f
XCSTEN STEN VSS cparasitic c=20f
XCSTEER STEER VSS cparasitic c=20f

.ends wires
