* syltrimref, analog macro with the sequencer's output buffers
.subckt syltrimref VDD VSS VSSH VDDD VREF A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH AS AST

Xbgr VDD VSS VSSH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER bgr
Xbuf VDDD VSS A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH AS AST TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER tapbuf

.ends syltrimref
