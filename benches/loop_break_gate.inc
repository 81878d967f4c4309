* syltrimref with the loop broken at the input-pair gate on D1, for the cross-check of Tian's method
.subckt bgr_loop VDD VSS VSSH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER
Xcore C1 C2 VB VSS VSSH HC HN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 core
Xload VDD VSS C1 C2 D1 D2 VCG VREF load
Xamp VDD VSS INPX D2 VREF VREF NB amp
Vi D1 INPX dc 0 ac 1
Ii 0 D1 dc 0 ac 0
Xbias VDD VSS VREF VB NB VCG bias
Xstartup VDD VSS VREF NB startup
Xheater VDD VSS VSSH VREF HEAT HC heater
Xsteer VDD VSS VSSH VREF STEN STEER HN steer
Xwires VSS VREF D1 D2 VCG NB HEAT STEN STEER wires
.ends bgr_loop

.subckt syltrimref_loop VDD VSS VSSH VDDD VREF A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH AS AST
Xbgr VDD VSS VSSH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER bgr_loop
Xbuf VDDD VSS A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH AS AST TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER tapbuf
.ends syltrimref_loop

