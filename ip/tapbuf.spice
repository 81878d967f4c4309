* Buffers from the sequencer to the trim tap gates

.subckt tapbuf VDDD VSS A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH AS AST
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 HEAT STEN STEER
xbuf1 TAP1 A1 VDDD VSS sg13g2_buf_1
xbuf2 TAP2 A2 VDDD VSS sg13g2_buf_1
xbuf3 TAP3 A3 VDDD VSS sg13g2_buf_1
xbuf4 TAP4 A4 VDDD VSS sg13g2_buf_1
xbuf5 TAP5 A5 VDDD VSS sg13g2_buf_1
xbuf6 TAP6 A6 VDDD VSS sg13g2_buf_1
xbuf7 TAP7 A7 VDDD VSS sg13g2_buf_1
xbuf8 TAP8 A8 VDDD VSS sg13g2_buf_1
xbuf9 TAP9 A9 VDDD VSS sg13g2_buf_1
xbuf10 TAP10 A10 VDDD VSS sg13g2_buf_1
xbuf11 TAP11 A11 VDDD VSS sg13g2_buf_1
xbuf12 TAP12 A12 VDDD VSS sg13g2_buf_1
xbuf13 TAP13 A13 VDDD VSS sg13g2_buf_1
xbuf14 TAP14 A14 VDDD VSS sg13g2_buf_1
xbuf15 TAP15 A15 VDDD VSS sg13g2_buf_1
xbufheat HEAT AH VDDD VSS sg13g2_buf_1
xbufsten STEN AS VDDD VSS sg13g2_buf_1
xbufsteer STEER AST VDDD VSS sg13g2_buf_1
.ends tapbuf
