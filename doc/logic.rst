Sequencer testbenches
=====================

The sequencer ``trimseq`` decodes TRIM onto the tap switches in normal mode and, with TEST high,
steps the codes for the tester, first with the heater off and then with it on. With LOCKIN high as
well it runs the lock-in sequence instead, steering the heater itself from a free-running TCLK. We
check it in Icarus with three self-checking testbenches, run together by the command bench
``logic`` (``benches/logic.py``). The figures it prints are held to the project's rows ``logic_bench``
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
the heater and the steering off at once, and clears the step count. LOCKIN must be low for this
sequence, and STEN and STEER stay low throughout it.

Lock-in mode
------------

In the lock-in mode TCLK runs free at 1 MHz or 10 MHz, and the sequencer drives the steered heater
through STEN (the driver runs) and STEER (1 sends the current to the near heaters, 0 to the dump
heaters). A steering period is ``PeriodCycles`` TCLK cycles, so f_h = TCLK / N, and every half
period is N/2 cycles. HEAT stays low for the whole mode.

================  ======================  ====  ===========================  ======
Phase             Length                  STEN  STEER by half period         TAP
================  ======================  ====  ===========================  ======
Entry             until the first edge    0     0                            code 0
Warm-up           W period pairs          1     1, 0, 1, 0, ...              code 0
Code k, 0 to 15   P period pairs          1     P times 1, 0, then P times   code k
                                                0, 1
Finished          until TEST or RSTN low  0     0                            TRIM
================  ======================  ====  ===========================  ======

STEN, STEER and the lock-in code are registered, so during the sequence they change only on a
rising TCLK edge, and STEER is glitch-free. The first half period starts at the first edge after
the clear is released. Counting that edge as 1, code k starts at edge 2N(W + kP) + 1 and the finished state at edge 2N(W + 16P) + 1, so a code
changes only at a period-pair boundary. Within a code STEER is a square wave at f_h whose phase
turns over once, halfway through the code, so the order of the two halves of the code is near,
dump, dump, near at the scale of half a code and a linear drift cancels in the reading. The two
dump halves at the turn join up, as do the near halves at each code boundary. The warm-up is a
plain square wave at f_h. The conduction map reads a steady square wave at f_h, which these two
joins per code leave almost unchanged, since they are two periods in 2P.

=================  ========  ===============================================
Parameter          Default   Meaning
=================  ========  ===============================================
``PeriodCycles``   1000      TCLK cycles a steering period (N), even
``PairsPerCode``   250       period pairs at each code (P)
``WarmupPairs``    2000      period pairs of warm-up at code 0 (W)
=================  ========  ===============================================

At 1 MHz the defaults give f_h = 1 kHz, 0.5 s a code and a 4 s warm-up, 12 s in all. The counters
are sized from the parameters, and an odd ``PeriodCycles`` or a phase without pairs is refused at
elaboration. TEST or RSTN low clears the sequence at once. LOCKIN changing while TEST is high
clears the sequence it leaves and starts the other from its beginning, with the same recovery time
before the next TCLK edge as TEST.

Sequence testbench
------------------

``benches/logic/sequence_tb.sv`` places the sequencer in front of a real-valued model of the
reference and plays the tester with its own timing. Every pin is unknown for the first 100 ns,
as while the supplies come up, then RSTN is held low for 15 us and released 5 us before TEST
rises. The first TCLK edge comes one dwell after TEST, and each step lasts 20 us, except step 16,
which is held 5 ms for the thermal settling. VREF is read 0.5 us before each edge.

LOCKIN is held low. Every step is checked twice, 1 us after its edge and at the reading, against
the table above, with STEN and STEER low.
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

Lock-in testbench
-----------------

``benches/logic/lockin_tb.sv`` runs the lock-in sequence with short parameters, twice:

=============  ============  ============  ===========  =======  ======
Run            PeriodCycles  PairsPerCode  WarmupPairs  TCLK     Halves
=============  ============  ============  ===========  =======  ======
``lockin_1``   6             3             5            1 MHz    212
``lockin_2``   2             2             1            10 MHz   132
=============  ============  ============  ===========  =======  ======

The first has an odd number of cycles a half period and a warm-up longer than a code, the second a
half period of one cycle and a warm-up shorter than a code, so both branches of the counter sizes
are built. After the reset the testbench checks the entry state, then every TCLK cycle at its
falling edge against the table above (TAP, HEAT low, STEN and STEER) through the warm-up, the 16
codes and eight half periods of the finished state. A half period with any wrong cycle counts as
one failure. This covers the level of every half period, the warm-up length and every code
boundary to the cycle. It then changes TRIM, which TAP must follow, releases TEST, and raises it
again to check that the warm-up starts over.

Each run prints how many half periods of the sequence it checked. The Python bench counts a
failure unless that is 4 (W + 16 P), which catches a testbench that stopped early or ran with its
own default parameters instead of the bench's. The bench prints the sum as ``lockin_halves``.
A run of the same testbench with the default parameters at 1 MHz checked all 24000 half periods
without a failure, but it takes about 2.5 minutes in Icarus and is not part of the bench.

The wrapper for the transient benches (``benches/trimseq_cosim.inc``) takes LOCKIN and brings STEN
and STEER out on AS and AST. Its test (``tests/test_trimseq_cosim.py``) runs the stepped sequence
with LOCKIN low and a short lock-in sequence (N = 4, one pair a code and one of warm-up, 10 MHz)
through d_cosim. It checks TAP behind the tap buffers, AS and AST between every two edges, so a
pin swapped in the wrapper fails.

Reset testbench
---------------

``benches/logic/reset_tb.sv`` drives the sequencer alone and counts every output bit that is
unknown where it must be known, STEN and STEER included. Its lock-in parameters are N = 4, one pair
a code and one pair of warm-up, so code k starts at edge 9 + 8k and the sequence ends after edge 136.
The first case runs on two more instances from time zero, beside the others. The rest run in
order on the first instance:

#. Two sequencers power up in normal mode with no tester clock, sharing TCLK, RSTN and TEST.
   TCLK and TEST are low, TRIM is 7, and LOCKIN is low on one and high on the other, all from
   time zero, so every clear is low from the start. RSTN is unknown, falls at 10 ns and rises
   at 1 us. 90 ns after RSTN falls and 1 us after it rises, TAP must show code 7 and HEAT, STEN
   and STEER must be 0. Then TEST rises and TCLK runs 150 edges: the first sequencer must step
   through the 32 steps and the second through the whole lock-in sequence, both checked at entry
   and after every edge, and both must then hold TRIM. Every output is counted.
#. RSTN falls with every other pin unknown, and TCLK is toggled through unknown. TAP follows
   TRIM in normal mode, so an unknown TRIM must give an unknown TAP, and only HEAT, STEN and STEER
   are counted there.
#. The pins become known with RSTN still low and the clock running. TAP must show TRIM.
#. RSTN is released in test mode and the whole sequence of 32 steps is checked.
#. RSTN falls at step 20 with every pin known. TRIM and a cold heater must show 1 ns later.
#. TEST falls at step 20, with the same check, then TCLK runs five edges with TEST low. No step
   may be taken, so the first step after TEST rises again is code 1.
#. LOCKIN rises at step 1, which must give code 0 with no steering at once, and the first edge
   starts the warm-up with STEER high.
#. RSTN falls at lock-in code 2, and later TEST does. Each must give TRIM with the steering off
   1 ns later, hold it while TCLK runs, and start over at code 0 when released.
#. LOCKIN falls at lock-in code 2, which must start the stepped sequence at step 0, and rises
   again at step 20, which must turn the heater off at once.
#. The whole lock-in sequence runs to its finished state and holds it over further edges.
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

With the lock-in mode in place, ``signoff sim signoff/syltrimref.toml logic`` printed:

=================  =====
Figure             tt
=================  =====
failures           0
unknown_outputs    0
lockin_halves      344
model_best_code    7
procedure_code     7
=================  =====

Planted fault
-------------

``tests/faults/trimseq_heat_late.patch`` registers the heater flag from the present step
instead of the next one, so the heater comes on at step 17. Applied to a copy of the project,
``python3 benches/logic.py`` printed ``failures = 4``: step 16 failed both of its checks in the
sequence testbench and one in the reset testbench, and the procedure refused the readings
because the heating difference rose from code 0 to code 1. The count was the same with the lock-in
mode in place. ``signoff run`` on the fault entry was not run here.
