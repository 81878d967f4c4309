Sequencer testbenches
=====================

The sequencer ``trimseq`` decodes TRIM onto the tap switches in normal mode and, with TEST high,
steps the codes for the tester, first with the heater off and then with it on. We check it in
Icarus with two self-checking testbenches, run together by the command bench ``logic``
(``benches/logic.py``). The figures it prints are held to the project's rows ``logic_bench``
(``failures``) and ``logic_reset`` (``unknown_outputs``), both at most 0, at tt only.

Expected sequence
-----------------

==========  ================  ===========
Step        Code on TAP       HEAT
==========  ================  ===========
0 to 15     0 to 15           0
16 to 31    0 to 15           1
32 on       TRIM              0
==========  ================  ===========

Code 0 is every TAP low, and code k is TAP[k] alone. TEST or RSTN low gives the TRIM code with
the heater off at once, and clears the step count.

Sequence testbench
------------------

``benches/logic/sequence_tb.sv`` places the sequencer in front of a real-valued model of the
reference and plays the tester with its own timing. Every pin is unknown for the first 100 ns,
as while the supplies come up, then RSTN is held low for 15 us and released 5 us before TEST
rises. The first TCLK edge comes one dwell after TEST, and each step lasts 20 us, except step 16,
which is held 5 ms for the thermal settling. VREF is read 0.5 us before each edge.

Every step is checked twice, 1 us after its edge and at the reading, against the table above.
After the last step the testbench checks the TRIM code (10) with the heater off, again after
three more edges and again with TEST released. The 32 readings go to ``readings.txt``, and the
Python bench runs the procedure's ``choose_code`` on them. Its code must equal the model's best
code, the one whose heating difference is nearest zero. A refusal by the procedure counts as a
failed check too, since the readings of a good sequence must always pass its plausibility rules.

The model (``vref_model.sv`` and ``vref_pkg.sv``) uses the equations of the Verilog-A model
(``doc/model.rst``) with its parameters fitted at tt. ``make model`` writes them from
``model/params_tt.json`` into ``build/model/syltrimref_params.svh``, which the package includes,
so the bench fails without it. The highest closed tap sets the code if several are on, and any
unknown TAP or HEAT gives VREF = 0 with ``known`` low. With the tt parameters the model reads
1.19815 V at code 7 and about 7.0 mV a code, and its heating difference crosses zero at code 7.

Reset testbench
---------------

``benches/logic/reset_tb.sv`` drives the sequencer alone and counts every output bit that is
unknown where it must be known. The cases, in order:

#. RSTN falls with every other pin unknown, and TCLK is toggled through unknown. TAP follows
   TRIM in normal mode, so an unknown TRIM must give an unknown TAP, and only HEAT is counted
   there.
#. The pins become known with RSTN still low and the clock running. TAP must show TRIM.
#. RSTN is released in test mode and the whole sequence of 32 steps is checked.
#. RSTN falls at step 20 with every pin known. TRIM and a cold heater must show 1 ns later.
#. TEST falls at step 20, with the same check, then TCLK runs five edges with TEST low. No step
   may be taken, so the first step after TEST rises again is code 1.
#. Normal mode with each of the 16 TRIM codes.

Mismatched values in the reset testbench are added to ``failures``.

Running it
----------

::

   make logic

runs ``signoff sim signoff/syltrimref.toml logic``, which writes its files under
``build/signoff/syltrimref.sim.logic/``. ``python3 benches/logic.py`` runs the same bench into
``build/logic/``. The bench exits non-zero if Icarus fails to compile or run, if a figure is
missing, if any output line is not understood or if the readings file is incomplete. The whole
bench takes under a second.

When the bench was added, ``make logic`` printed:

=================  =====
Figure             tt
=================  =====
failures           0
unknown_outputs    0
model_best_code    7
procedure_code     7
=================  =====

Planted fault
-------------

``tests/faults/trimseq_heat_late.patch`` registers the heater flag from the present step
instead of the next one, so the heater comes on at step 17. Applied to a copy of the project,
``python3 benches/logic.py`` printed ``failures = 4``: step 16 failed both of its checks in the
sequence testbench and one in the reset testbench, and the procedure refused the readings
because the heating difference rose from code 0 to code 1. ``signoff run`` on the fault entry
was not run here.
