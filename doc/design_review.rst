Design review
=============

The plan was reviewed before any design work, and a second set of cases was read against it
later. Each finding below names the case that fails, how serious it is, what was done, and the
test or run that covers it. Where the covering part is not built yet, the row says so, and the
same item stands in ``signoff/pending``.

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
     - ``tests/test_heating.py`` and ``tests/test_layout.py`` (the map of the drawn positions),
       and the ``heating_map_code_error`` row at every corner, where the tempco bench trims with
       every pair unit and PTAT resistor heated as the drawn core's map gives.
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
     - The 1/r map was run before the array was fixed. Q1's units sit on the diagonal at
       +-0.5 and +-2.5 pitches with the heaters on four sides, and the map gives 0.54 mK between
       Q1 and Q2 with the driver at 1.7 mW (``doc/layout.rst``).
     - ``tests/test_layout.py`` (the drawn positions against 10 mK) and the
       ``heating_map_code_error`` row at every corner.
   * - Start-up misses 1 % when VDDD comes from a regulator referenced to VREF.
     - moderate
     - Accepted as stated: VDDD must come from a source independent of VREF and be valid by the
       end of the VDD ramp. The datasheet's operating conditions say so.
     - ``startup_late_vddd`` row (VREF within 1 % 50 us after a VDDD that arrives 100 us late)
       at every corner.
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
   * - Powered up with TEST low and no clock edge, Icarus left outputs and counters unknown
       after reset.
     - minor
     - Each clear has a redundant ~RSTN term; HEAT, STEN and STEER are gated with their clears.
     - ``logic_reset`` row, the reset testbench's power-up case.

Review of the plan beyond the specification
-------------------------------------------

The plan for the work beyond the specification (trim on silicon, the drawn macro, on-chip code
search) was read against the built design at commit 5de1110 by hand calculation from the project
files and the kit's model cards, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The conduction estimate took the heaters' 1.5 mW at the pair only. HEAT adds about
       2.7 mW to the supply at tt, and the whole die and package warm with it, four to eight
       times the local rise once settled but only about 7 mK at the tester's 5 ms wait.
     - serious
     - Three terms printed apart: the local rise at the pair (heaters and driver), the die's
       uniform rise at the wait, and the settled package rise for 50 to 100 K/W. The package
       power is VDD times the change of I(VDD) with HEAT.
     - ``tests/test_heating.py`` (one source at a known distance, two sources, the die and
       package terms), and the tempco bench's ``package_mw``, ``local_rise_mk``,
       ``die_rise_mk`` and ``package_rise_*_k`` figures with their steps at every corner, in
       the datasheet's section on trim on silicon (CI run of 346f826).
   * - The bound on the reading noise holds only under the specification's thermal model, and
       it treated d(k) as two independent readings.
     - serious
     - The noise of d(k) from the spectrum with the readings' spacing, and a bound for each
       procedure.
     - The ``noise`` bench and its ``d_noise`` row (unmet and listed, see the noise review below).
   * - A level-trim target taken at the integer best code at tt carries that code's fractional
       error to every corner. The amplifier's offset moves the level trim's code and not the
       heating procedure's, and the kit's corners hold EA fixed.
     - serious
     - The target is VREF at 25 C at the fractional code of least box tempco in the tt sweep,
       written by ``make level-target`` from a named run. The seeds' misses are read against the
       offset, and the datasheet says that silicon's target must come from characterised parts.
     - ``tests/test_procedure.py`` and ``tests/test_measure.py`` (the level code and the
       fractional best code), the tempco bench's ``level_code``, ``level_code_error`` and
       ``level_tempco_ppm`` at every corner and mismatch seed, the ``level_tempco`` row, and
       the datasheet's comparison of both procedures over 3 corners and 30 seeds (CI run of
       346f826).
   * - Extracting three more blocks into every bench has no time budget, and the heatable
       netlist drops only the core's shorted dummies.
     - serious
     - Each configuration's time measured before and after the drawing, shorted dummies of the
       new blocks dropped as the core's are, C-only extraction.
     - Not built yet: the load, amplifier and bias are not drawn (``drawn_blocks`` in
       ``signoff/pending``). CI's bench times stand in the README.
   * - An rppd check without DC current shows only its thermal noise, not its flicker.
     - moderate
     - The check runs at two DC currents against the closed form.
     - ``tests/test_rppd_noise.py``: one unit at 0, 3 and 10 uA against the model card's thermal
       and flicker terms.
   * - A drawn amplifier that joins OUT and CL inside fails LVS against the two-port subcircuit
       and leaves the loop bench nowhere to break the loop.
     - moderate
     - OUT and CL stay separate pins of the amplifier, joined in ``bgr``.
     - ``ip/amp.spice`` and ``ip/bgr.spice`` keep them apart today. LVS of the drawn amplifier
       waits for its layout (``drawn_blocks`` in ``signoff/pending``).
   * - A dummy diode or a held sample of VREF on chip cannot resolve the heating signal that
       conduction gives (the die's uniform rise reaches the diode too, and 10 pF of kT/C is
       20 uV rms against about 1 uV a code).
     - moderate
     - An on-chip search first needs a larger heating signal, then a held-sample comparison
       sized from kT/C.
     - None. The on-chip search is later work beyond the specification and is not built. The
       datasheet's trim section gives the heating signal it would need.

Review of the noise plan
------------------------

A .noise run of the whole IP at the live point (outside CI, netlists of commit 5de1110) measured
VREF's noise for the first time, and the noise plan was then read against the amplifier, the load,
the bias and the kit's noise parameters by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VREF reads 48 uV rms from 0.1 to 10 Hz at tt and 53 to 78 uV rms of d(k) noise, against
       the 11 uV that a tenth of a step needs. The PMOS mirror M3 and M4 gives about 85 % of the
       power at 1 Hz.
     - serious
     - The noise bench and two rows, d(k) noise at most 11 uV rms and 0.1 to 10 Hz at most
       9 uV rms, at every corner. The amplifier redesigned for low flicker noise.
     - The ``noise`` bench and the ``d_noise`` and ``noise_0p1_10`` rows. Both are unmet with
       the present amplifier and listed in ``signoff/pending``; the redesign met them in scratch
       runs but failed the test-mode settling and a crossing's gain margin, so it is not merged
       (design notes, flicker noise of the error amplifier).
   * - Neither the input pair's gm nor more drop across the loads moves the mirror's share,
       because the twin capacitor's pole pins A gm1e.
     - serious
     - The mirror budgeted by its own drain noise current, gm1e kept.
     - The redesign kept gm1e at 2.4 uS and cut the mirror's drain noise at 1 Hz from 35 to
       3.5 pA/rtHz (design notes). Not merged, so the rows above stay listed.
   * - M3 and M4 sit at 0.31 V at tt, at the edge of triode (the design notes said 0.4 V), with
       no room for degeneration under VSG(M6).
     - serious
     - M3, M4 and the cascode gate copy in weak inversion over about 0.3 V of matched rppd, the
       stack checked at fast_hot and at ff, 2.7 V, 85 C.
     - The note and the amplifier's comment now say 0.31 V. At fast_hot the present amplifier
       keeps 0.374 V across M4 and 0.310 V across M4C under 0.684 V of VSG(M6) (the psrr bench's
       settle run in the clean-clone CI run of ffff191), and 0.368 and 0.318 V under 0.685 V at
       ff, 2.7 V, 85 C (the same settle deck by hand with VDD at 2.7 V and VDDD at 1.08 V). The
       redesign left M4C 0.199 and 0.222 V at those two corners, and its DC solution at ff and
       2.7 V was not well posed (design notes). ``make crossings`` was not run on it.
   * - The d(k) noise used too short a spacing between the two readings of one code.
     - serious
     - The spacing is 16 steps plus the thermal wait, 325 ms with 20 ms readings.
     - ``syltrimref.noise.difference_rms`` and its tests (``tests/test_noise.py``), and the
       noise bench's ``d_noise_uv``.
   * - A white floor from the core sets d(k) at short averaging times.
     - moderate
     - The tester averages each reading over 10 to 30 ms (20 ms in the row).
     - The datasheet's noise section and the ``d_noise`` row.
   * - An npn13G2 input pair or more load drop collides with the high DC state at ss and -20 C.
     - moderate
     - The hv NMOS pair is kept and budgeted by area.
     - The redesign kept it (48 by 6 um). ``startup_high_start`` was not run on the redesign.

Review of the steered heating plan
----------------------------------

The plan for steered heating read by lock-in was read against the drawn core's positions and
the heater's headroom by hand calculation, before the conduction map at the steering frequency
existed. Findings 29 and 30 belong to the on-chip search, which is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The lock-in reading sees a larger Q1-to-Q2 imbalance than a single sinusoid from the
       near heaters alone: near halves less dump halves of a square wave, the dump field of
       the other sign and the feed wiring give 0.050 % at 1 kHz for the drawn heaters. All four
       Q1 units lay on one diagonal, so a dump cluster off the array's axes cost 0.63 codes.
     - serious
     - The map takes the reading's own weighting, blanking, dump heaters and feeds. Q1 is a
       four-fold symmetric pinwheel with mean xy zero, 16 single near heaters sit in a ring
       outside the guard ring, and the dump heaters are a pair on the array's x axis 300 um
       away. f_h is 1 kHz with 50 us of blanking, chosen before the placement was judged.
     - ``heating.steering_map`` and its tests (``tests/test_conduction.py``), and the ``steer``
       bench's rows ``steer_imbalance`` (0.05 %) and ``steer_imbalance_spread`` (0.1 %).
   * - Two stacked heaters leave about 0.63 V for the driver at 2.7 V and 32 mW, against about
       1.1 V that the HEAT driver needs at that current.
     - moderate
     - The steered mode has its own driver (``ip/steer.spice``) into single heaters, sized at
       2.7 V, ss, 25 C with 1 Ohm in VDD and VSSH and 0.5 Ohm of grid. Its switches, not its
       source, set the headroom, and they are 800 um wide.
     - The ``steer`` bench's rows ``steer_vce`` (1.3 V), ``steer_rise`` (0.5 K) and
       ``steer_supply_step`` (1 %) at every corner, and the block bench
       ``benches/blocks/steer.sp`` at ss, 2.7 V, 25 C.
   * - Two separate DC solutions of the whole reference land 30 to 70 uV apart, against a
       heating difference of about 15 uV a code at the lock-in rise, so a run with the rise
       against one without would carry several codes of solver state.
     - serious
     - The thermal part scales: each code's dV/dT from one continuous temperature sweep, taken
       at 25 C plus half the rise, times the map's rise, the R2-to-R1 term analytically, and the
       imbalance from one run with Q1 0.5 K warmer (millivolts), scaled to the map's imbalance.
     - The ``lockin`` bench's row ``lockin_code_error`` at every corner. The 30 mismatch seeds
       are not run yet (``signoff/pending``).
   * - A transient of whole steering periods costs hours a code with the sampling load.
     - serious
     - Two windows, one per steering edge, each from the settled state of its position, with
       the sampling load, at codes 0, 7 and 15: the settled difference plus 2 f_h times the kick
       area after the 50 us blanking.
     - The ``lockin`` bench's row ``lockin_electrical`` (1.4 uV) at every corner.
   * - The lock-in noise was budgeted at one sigma, and its flicker part was left out.
     - moderate
     - The figure is the fitted zero's rms in codes, from the .noise spectrum through the
       reading's square-wave weighting, blanking and 0.5 s a code and through the line fit,
       held to 0.1 code at three sigma.
     - The ``lockin`` bench's row ``lockin_noise``. It is unmet with the present amplifier at tt
       and slow_cold and listed in ``signoff/pending``.
