Design review
=============

The plan was reviewed before any design work, and a second set of cases was read against it
later. Each finding below names the case that fails, how serious it is, what was done, and the
test or run that covers it. Where the covering part is not built yet, the row says what it waits
for, and the same item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain Miller output stage caps PSRR near 45 dB at tt, 1 kHz, because the output gate
       follows VREF above the dominant pole.
     - serious
     - Indirect compensation: Cc runs from VREF into the source of the output-side PMOS cascode.
     - ``psrr`` row at every corner, ``loop`` row on the same amplifier.
   * - A single voltage injection between the amplifier and VREF puts C_VREF on the injected side
       and hides the output pole.
     - serious
     - The ``loop`` bench uses Tian's two-injection method at the amplifier output, with C_VREF,
       the sampling load and every VREF load on the far side of the break.
     - ``loop`` bench, and ``make loop-crosscheck`` (outside CI, see the design notes): a break at
       the core's bases agrees within 1 deg of phase margin at tt. A break at one input-pair
       gate does not, because the other input still closes the loop.
   * - A ripple filter on VB puts a pole inside the loop.
     - serious
     - No capacitor on VB.
     - ``testmode`` prints ``dc_gap_uv``, its transient reading against DC at the same code;
       ``phase_margin`` row.
   * - The heater warms Q2 more than Q1, by the curvature of its field, which moves the code by
       several steps. CI cannot see it, because every unit gets the same dtemp.
     - serious
     - Placement rule for the drawn core (Q1 spread to match Q2's second moment, heaters on all
       four sides, R1 and R2 interdigitated).
     - Waits for the drawn core and its 1/r tempco run (pending).
   * - The procedure returns a code from the readings of a broken part (a slipped step at step
       16, or a dead heater).
     - serious
     - ``choose_code`` checks both ladders, a strictly falling d and the span of d, and raises
       otherwise.
     - ``tests/test_procedure.py`` (slipped step, dead heater, missing and garbled readings).
   * - Start-up slews slowly with a low-bandwidth Miller loop and lands near 50 us at slow_cold.
     - moderate
     - The faster loop of the first finding.
     - ``startup`` row at every corner.
   * - VREF runs at code 0 while VDDD is late, about 4 % high.
     - moderate
     - Code 0 stays the defined power-up state. The startup bench runs a second case with VDDD
       100 us late.
     - ``startup`` bench, figure ``late_error_pct`` (VREF within 1 % 50 us after VDDD starts to
       rise), a project row.
   * - Two sequence passes of 50 us steps with a 1 MHz load outgrow the CI budget.
     - moderate
     - 20 us steps, since shortened to 12 us with 20 us kept for step 16 (see the design
       notes).
     - ``testmode`` bench time at typical, in the README's results.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The start-up row passes on a dead reference, because a VREF stuck near the injector's
       release level gives the same average at 50 us and at 200 us.
     - serious
     - The injector is released by the bias current itself (a copy of the bias diode), not by a
       VREF level, so it keeps injecting until the amplifier is biased. The bench compares both
       averages with the live DC value of VREF at the same code, corner and temperature.
     - ``startup`` figures ``error_pct`` (the row, against the live DC value) and
       ``final_error_pct`` (a project row).
   * - The planned Q1 placement misses the 10 mK heating match about tenfold.
     - serious
     - Not fixed yet. The 1/r map must be run before the array is fixed, and unit, dummy and
       heater positions chosen until Q1 and Q2 differ by less than 10 mK.
     - Waits for the drawn core (pending).
   * - Start-up misses 1 % when VDDD comes from a regulator referenced to VREF.
     - moderate
     - Accepted as stated: VDDD must come from a source independent of VREF and be valid by the
       end of the VDD ramp. The datasheet will say so and drop the regulator case.
     - ``startup`` figure ``late_error_pct`` shows the cost of a late VDDD. Datasheet pending.
   * - Returning Cc to the PMOS cascode source does not help PSRR by itself, because that node
       moves with VDD.
     - serious
     - A capacitor equal to Cc from the diode-side cascode source to VSS, so the mirror carries
       the same ripple current on both sides. Its own pole then made the loop oscillate near
       2 MHz, so the input pair was degenerated and Cc and its twin reduced to 4 pF (see the
       design notes).
     - ``psrr`` and ``phase_margin`` rows, and the loop bench's ``gm_db`` figure.

Review of the first cut
-----------------------

The netlists, benches and notes of the first cut were read against the limits of the ranges and
against mode changes, and each finding was checked by a run on a scratch copy where a run could
settle it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At slow_cold the tempco and testmode sweeps landed on VREF = 1.6 to 1.86 V with both
       cascodes pinched and the inputs balanced, and at ff, 2.7 V, 85 C on points from 0.66 to
       1.72 V.
     - moderate
     - VREF forced through its whole range at every corner and at the crossings crosses zero
       once, at the live value, so these were DC points that are not solutions. The temperature
       sweep is now a chain of operating points, each from the last, and a reading needs 0.5 V
       across each cascode and no jump over 2 mV between neighbouring 5 K points.
     - ``tempco`` and ``testmode`` rows at slow_cold; ``startup`` rows for a hot plug, supply
       steps, a brown-out to 1.5 V and a start from VREF = 2.0 V.
   * - The start-up detector lost to its pull-up at ss, 3.6 V, -20 C, so the injector fed VREF
       in the live state.
     - serious
     - The detector is four units of the bias diode.
     - ``startup_injector_off`` row at every corner (injector current in the live state), and
       the crossing runs in ``doc/crossings.rst``.
   * - The heater driver's PMOS dissipated 3.0 to 5.5 mW beside 1.5 mW in the heaters, outside
       the pair's centroid.
     - serious
     - The heaters are stacked two high, which halves the current for the same power. The
       driver dissipates 0.85 mW at 2.7 V and 1.96 mW at 3.6 V fast. It is placed on an axis of
       the pair, 300 um from its centre, where the heating map gives 0.54 mK between Q1 and Q2
       and adds 3.1 K to the pair at fast_hot.
     - ``tests/test_layout.py`` (the map with the driver at 1.7 mW), and the
       ``heating_map_code_error`` row at every corner (the procedure's code with every device
       heated from the map).
   * - The loop's gain margin at fast_hot was 9.5 dB, below the project's 10 dB.
     - moderate
     - See the amplifier's note in ``doc/design_notes.rst``.
     - ``gain_margin`` row at every corner.
   * - The heater driver is a feedback amplifier with no stability bench.
     - moderate
     - A 2 pF capacitor on its amplifier's output. The VREF filter stays, because it damps VREF
       near 2 MHz.
     - ``heater_phase_margin`` and ``heater_settling`` rows at every corner.
   * - The transient reading sat 920 uV above the DC value at the same code.
     - moderate
     - The class-A output stage rectifies the sampling load's 40 mV ripple (see the design
       notes).
     - ``dc_gap`` row, printed at -20, 25 and 85 C.
   * - testmode took 612 s a corner against 480 s.
     - moderate
     - Steps of 12 us (20 us for step 16, where the heater turns on), shorter normal-mode runs,
       the transients at trtol 7 and a temperature sweep without operating points.
     - The bench times in the README.
