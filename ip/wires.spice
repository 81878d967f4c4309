* Estimated wire loads of the macro's nets
.subckt wires VSS VREF VB C1 C2 D1 D2 VCG NB HC TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT

* long runs across the macro
XCVREF VREF VSS cparasitic c=60f
XCNB NB VSS cparasitic c=30f
XCVCG VCG VSS cparasitic c=20f
XCD1 D1 VSS cparasitic c=20f
XCD2 D2 VSS cparasitic c=20f

* core ports, dropped once the core is drawn and extracted
XCVB VB VSS cparasitic c=40f
XCC1 C1 VSS cparasitic c=20f
XCC2 C2 VSS cparasitic c=20f
XCHC HC VSS cparasitic c=30f
XCTAP1 TAP1 VSS cparasitic c=15f
XCTAP2 TAP2 VSS cparasitic c=15f
XCTAP3 TAP3 VSS cparasitic c=15f
XCTAP4 TAP4 VSS cparasitic c=15f
XCTAP5 TAP5 VSS cparasitic c=15f
XCTAP6 TAP6 VSS cparasitic c=15f
XCTAP7 TAP7 VSS cparasitic c=15f
XCTAP8 TAP8 VSS cparasitic c=15f
XCTAP9 TAP9 VSS cparasitic c=15f
XCTAP10 TAP10 VSS cparasitic c=15f
XCTAP11 TAP11 VSS cparasitic c=15f
XCTAP12 TAP12 VSS cparasitic c=15f
XCTAP13 TAP13 VSS cparasitic c=15f
XCTAP14 TAP14 VSS cparasitic c=15f
XCTAP15 TAP15 VSS cparasitic c=15f
XCHEAT HEAT VSS cparasitic c=20f

.ends wires
