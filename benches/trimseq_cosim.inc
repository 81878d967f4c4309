* trimseq sequencer run in Icarus through d_cosim

.subckt trimseq_cosim TCLK RSTN TEST LOCKIN TRIM0 TRIM1 TRIM2 TRIM3 VDDD VSS
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AH AS AST

* Input bridges
* A single threshold at half supply keeps the bridge from passing an unknown
* state, which Verilog would count as an extra rising edge on TCLK.
ain [%vd(TCLK VSS) %vd(RSTN VSS) %vd(TEST VSS) %vd(LOCKIN VSS)
+ %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)]
+ [dtclk drstn dtest dlockin dtrim3 dtrim2 dtrim1 dtrim0] trimseq_in
.model trimseq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=100p fall_delay=100p

* Sequencer
* Vector ports map most significant bit first.
adut [dtclk drstn dtest dlockin dtrim3 dtrim2 dtrim1 dtrim0]
+ [da15 da14 da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 dah dsten dsteer]
+ trimseq_logic
.model trimseq_logic d_cosim simulation="ivlng"
+ sim_args=["@ROOT@/build/rtl/trimseq.vvp"] delay=100p

* Output bridges
aout [da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15 dah dsten dsteer]
+ [%vd(A1 VSS) %vd(A2 VSS) %vd(A3 VSS) %vd(A4 VSS) %vd(A5 VSS) %vd(A6 VSS)
+ %vd(A7 VSS) %vd(A8 VSS) %vd(A9 VSS) %vd(A10 VSS) %vd(A11 VSS) %vd(A12 VSS)
+ %vd(A13 VSS) %vd(A14 VSS) %vd(A15 VSS) %vd(AH VSS) %vd(AS VSS) %vd(AST VSS)] trimseq_out
.model trimseq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=200p t_fall=200p

.ends trimseq_cosim
