* syltrimref analog macro, blocks only
.subckt bgr VDD VSS VSSH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER

Xcore C1 C2 VB VSS VSSH HC HN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 core
Xload VDD VSS C1 C2 D1 D2 VCG VREF load
Xamp VDD VSS D1 D2 VREF VREF NB amp
Xbias VDD VSS VREF VB NB VCG bias
Xstartup VDD VSS VREF NB startup
Xheater VDD VSS VSSH VREF HEAT HC heater
Xsteer VDD VSS VSSH VREF STEN STEER HN steer
Xwires VSS VREF D1 D2 VCG NB HEAT STEN STEER wires

.ends bgr
