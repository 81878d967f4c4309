syltrimref datasheet
====================

syltrimref is a 1.200 V bandgap voltage reference for IHP SG13G2, made for a battery-powered
biosignal front end. A Brokaw core of npn13G2 devices (Q1 four units, Q2 32 units, ratio 8) and a
two-stage error amplifier set VREF, and a divider returns 0.870 VREF to the bases. The slope of
the PTAT term is trimmed with a 16-position tap on R2. Eight npn13G2 heaters beside the pair are
used once, in test mode at 25 C, to find the code whose curvature peak lies at 32.5 C, the middle
of the -20 to 85 C range. The part is trimmed without an oven, and after trim the box tempco is
35 ppm/C or better at every corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - pin
     - direction
     - domain
     - function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - analog supply, every analog block and the heater driver
   * - VSS
     - ground
     - 0 V
     - ground of the core, the amplifier and the logic
   * - VSSH
     - ground
     - 0 V
     - heater return only, joined to VSS outside the macro so that the heater current of about
       0.9 mA (34 mA in the lock-in mode) never flows in the core's ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer and its output buffers
   * - VREF
     - output
     - 1.200 V
     - reference output, with 200 pF on chip
   * - TRIM[3:0]
     - input
     - VDDD
     - trim code in normal mode, held static
   * - TEST
     - input
     - VDDD
     - 1 selects test mode and starts the sequence
   * - LOCKIN
     - input
     - VDDD
     - with TEST, 1 selects the lock-in mode and 0 the stepped mode
   * - TCLK
     - input
     - VDDD
     - tester clock, up to 10 MHz: one step a rising edge in the stepped mode, free-running at
       1 MHz (f_h = 1 kHz) in the lock-in mode
   * - RSTN
     - input
     - VDDD
     - asynchronous reset, active low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - VDD
     - 2.7 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - junction temperature
     - -20 to 85 C
   * - load on VREF
     - 2 pF sampled at 1 MS/s (an average of 2.4 uA), plus the tester in test mode
   * - trim
     - once, at 25 C, in test mode

The design assumes the following of the chip around it.

- VDDD comes from a source that does not depend on VREF and is valid by the end of the VDD ramp.
  The start-up bench also checks VDDD arriving 100 us after VDD.
- While VDDD is absent every TAP is low, which is code 0, and the heater is off. VREF then sits
  about 50 mV above its trimmed value, which is enough for a regulator referenced to VREF to start.
- The sampling load is the 2 pF capacitor described above. A larger or faster load moves the
  transient reading away from the DC value (``dc_gap``) and must be checked again.

Characteristics
---------------

The table comes from ``signoff run signoff/syltrimref.toml`` in the CI run of commit ffff191
(``bash .ci/run`` in a clean clone with an empty HOME), and the later sections name their own
runs. The core (pair, R1, R2, trim
array and heaters) is simulated from its Magic extraction of the layout drawn by
``layout/core.py``. The load and the bias are drawn too (``doc/layout.rst``), but like the
amplifier, start-up, heater drivers and buffers, which are not drawn, they are simulated from their
transistor netlists with estimated wire loads. Model figures come
from the Verilog-A model fitted to those simulations at the same corner. The three corners are tt
(3.0 V, 25 C), slow_cold (ss with wcs passives, 2.7 V, -20 C) and fast_hot (ff with bcs passives,
3.6 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - parameter
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - VREF after trim
     - 1.1981 V
     - 1.1978 V
     - 1.2011 V
     - 1.194 to 1.206 V at tt, 1.188 to 1.212 V
   * - box tempco, -20 to 85 C, after trim
     - 6.2 ppm/C
     - 5.6 ppm/C
     - 8.5 ppm/C
     - 35 ppm/C
   * - box tempco, worst of 30 mismatch seeds at tt
     - 13.3 ppm/C
     -
     -
     - 60 ppm/C
   * - code error of the test-mode procedure
     - 0
     - 0
     - 0
     - 1 code
   * - code error with the drawn core's heating map
     - 0
     - 0
     - 0
     - 1 code
   * - box tempco at the level trim's code
     - 6.2 ppm/C
     - 5.6 ppm/C
     - 8.5 ppm/C
     - 35 ppm/C
   * - PSRR at 1 kHz, worst of codes 0 and 15
     - 71.5 dB
     - 68.8 dB
     - 75.7 dB
     - 50 dB
   * - phase margin of the loop
     - 79.2 deg
     - 82.3 deg
     - 74.6 deg
     - 55 deg
   * - gain margin of the loop
     - 21.8 dB
     - 21.3 dB
     - 22.2 dB
     - 10 dB
   * - start-up error 50 us after a 10 us supply ramp
     - 0.0008 %
     - 0.0017 %
     - 0.0008 %
     - 1 %
   * - supply current, heater off, sampling load running
     - 18.5 uA
     -
     -
     - 40 uA
   * - heater power in test mode
     - 1.49 mW
     - 1.38 mW
     - 1.65 mW
     - 1.5 mW within 15 % (goal)
   * - largest npn13G2 VCE
     - 0.844 V
     - 0.843 V
     - 0.851 V
     - 1.3 V
   * - test-mode reading against the DC value
     - 36 uV
     - 22 uV
     - 61 uV
     - 100 uV
   * - VREF shift with the heater on and no heating, largest over the codes
     - 9.8 uV
     - 8.3 uV
     - 12.7 uV
     - 30 uV
   * - the same, median over the codes
     - 9.0 uV
     - 7.5 uV
     - 11.7 uV
     -
   * - model against transistors, every code, -20 to 85 C
     - 0.070 mV
     - 0.057 mV
     - 0.136 mV
     - 0.3 mV

Turning the heater on without heating raises VREF by 7 to 12 uV at most codes, which is the heater
amplifier's tail current through the ground. The largest reading over the codes can also take in
steps of about 30 uV in ngspice's DC solution: code 7, solved a second time from the other heater
state's starting point, lands 27.2, 30.7 and 30.9 uV away from the first solution at tt, slow_cold
and fast_hot. That once put the largest reading at slow_cold over the row's 30 uV (31.8 uV in the
CI run of de21f4a). In the CI runs of da80e93 and ffff191, after the steered driver went in and the
core was redrawn, every code lands within the row at the three corners; which change moved it was
not looked into. The transient of the
heater loop bench, which turns HEAT on within one run, reads VREF 9, 8 and 11 uV higher once the
heater has settled (``heaterloop.vref_shift_uv``). The design notes give the runs.

The sequencer passes its self-checking testbench and its reset test with no failure and no unknown
output. The reset test includes a power-up in normal mode with no tester clock and TEST low,
after which HEAT, STEN and STEER must read 0 with RSTN low and after its release, and then both
test sequences entered by raising TEST must run with every output known. Its routed layout from
the stock OpenROAD flow has no routing violation, 26.9 ns of setup slack at the slow corner and
0.088 ns of hold slack at the fast corner, both with a 5 % derate (``signoff sim`` of the flow on
commit 2560090).

Test-mode trim
--------------

The tester holds TRIM at any code, raises RSTN, and then raises TEST. Each rising TCLK edge
advances the sequencer one step.

.. list-table::
   :header-rows: 1

   * - step
     - code on the taps
     - heater
   * - 0 to 15
     - 0 to 15
     - off
   * - 16 to 31
     - 0 to 15
     - on
   * - after step 31
     - TRIM
     - off

The tester waits at least 12 us after every edge for the electrical settling (20 us after the
edge into step 16, where the heater turns on), and at least 5 ms after that edge for the thermal
settling, and reads VREF averaged over whole periods
of the sampling load. TEST or RSTN low returns the part to normal mode at once. TCLK must not rise
within the flip-flops' recovery time of TEST rising, because that clear is not synchronised.

The procedure (``syltrimref.procedure.choose_code``) forms the heating difference
d(k) = Von(k) - Voff(k) and returns the code where d changes sign, rounded from the linear
interpolation of the crossing. Without a sign change it returns code 0 or 15, whichever end has
the smaller |d|, and flags that the peak lies outside the range. Before choosing, it checks that
the readings come from a working part on a working tester. Each ladder must fall by 4 to 10 mV
a code, d must fall monotonically, and d(0) - d(15) must lie between 2 and 8 mV. Readings that
fail any of these, or hold more than one sign change, a missing value or a non-number, are
refused and no code is returned. A refused part has a slipped step, a dead or shorted heater, or
a bad contact on VREF, and must be retested or rejected rather than trimmed.

The chosen code is then written to TRIM (by the chip's own trim storage), and TEST is held low.

Noise
-----

VREF's noise is an estimate from .noise of the whole IP at the live operating point, at the
procedure's code of each corner (the ``noise`` bench, CI run of de21f4a). The flicker noise of
the amplifier's PMOS mirror sets it below a few kHz.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt, code 7
     - slow_cold, code 8
     - fast_hot, code 6
     - limit
   * - density at 10 Hz
     - 6.04 uV/rtHz
     - 5.43 uV/rtHz
     - 6.88 uV/rtHz
     -
   * - density at 1 kHz
     - 555 nV/rtHz
     - 511 nV/rtHz
     - 616 nV/rtHz
     -
   * - rms, 0.1 to 10 Hz
     - 48.0 uV
     - 43.1 uV
     - 54.8 uV
     - 9 uV (project row, unmet)
   * - rms, 10 Hz to 100 kHz
     - 107 uV
     - 101 uV
     - 116 uV
     -
   * - rms of d(k), 20 ms readings 325 ms apart
     - 61.2 uV
     - 55.0 uV
     - 69.9 uV
     - 11 uV (project row, unmet)
   * - rms of one 20 ms reading
     - 42.9 uV
     - 38.5 uV
     - 48.9 uV
     -

.. figure:: plots/noise.png

   VREF noise density at the procedure's code at each corner, estimate from .noise.

Both noise rows are unmet with this amplifier. A tenth of a heating-difference step at three
sigma allows 11 uV rms of d(k) noise, and a 16-bit converter on 1.2 V wants 9 uV rms from 0.1 to
10 Hz. A redesigned amplifier with a degenerated weak-inversion mirror read 6.4 to 6.9 uV and 8.1
to 9.2 uV in scratch runs, but it failed the test-mode settling and a crossing's gain margin, so
it is not part of this release (see the design notes).

The tester averages each reading over 20 ms (10 to 30 ms is allowed). Shorter readings let the
white floor of the core into d(k), and flicker noise does not average away with longer ones. The
heating procedure compares the two readings of each code, which lie 16 steps and the 5 ms thermal
wait apart. The level trim uses one reading of each code, which needs 230 uV rms (a thirtieth of
the 6.8 mV between the codes at three sigma), met with a wide margin. One trim then takes 32
steps of 12 us (20 us into step 16) and 20 ms each, plus the 5 ms wait, about 0.65 s. The level
trim alone takes the 16 unheated steps, about 0.32 s.

Level trim
----------

The level trim is the conventional single-temperature trim, offered beside the heating procedure.
It uses the unheated half of the same sequence (steps 0 to 15) and no heater. The procedure
(``syltrimref.procedure.level_code``) checks the 16 readings as the heating procedure checks its
ladders (4 to 10 mV a code, no missing value) and returns the code whose VREF at 25 C lies nearest
the target of 1.19882 V. The target is one design constant, VREF at 25 C interpolated at the
fractional code of least box tempco in the tt sweep (code 6.904, 5.11 ppm/C). ``make
level-target`` writes it from a tt run of the tempco bench into
``python/syltrimref/level_target.json``, which names the run and commit, and the generator refuses
a table from another corner or a mismatch seed. A project row holds the box tempco at the level
trim's code to 35 ppm/C at every corner.

.. include:: trim_tables.rst

At the three corners both procedures find the best code. Over the 30 mismatch seeds the heating
procedure is one code off in 8 parts and the level trim in 16, and the level trim's worst tempco is
27.7 ppm/C against 15.9. The difference comes from the amplifier's offset. A seed's offset moves
VREF at every code by the same amount, a few mV against a code step of about 7 mV. The level trim reads that shift as a wrong PTAT slope and moves the code to cancel it, so it
centres VREF (1.89 mV sigma over the seeds, against 3.63 mV at the heating procedure's code) at
the cost of tempco. The heating difference subtracts two readings of the same code, so the offset
cancels, and it finds the curvature peak whatever the level.

The corners are kinder to the level trim than silicon will be. The kit's HBT corners scale the
saturation currents, the junction capacitances and the resistances, but leave the activation
energy EA of the saturation current unchanged, so the bandgap voltage at the curvature peak stays
put and the one target fits every corner. On silicon EA and the amplifier's offset vary from lot
to lot, so the target must be taken from characterised parts (read over temperature, then trimmed
to their best code) and not from this simulation.

Trim on silicon
---------------

Every row of the specification is judged under its heating model: 10 K at the pair and at R1 and
R2 for each mW in the heaters, settled before the reading. At tt the heaters' 1.49 mW then give
14.9 K, and d(k) falls by 365 uV a code, which the procedure resolves easily.

On silicon the heaters warm the pair by conduction through bulk silicon, which is far less. The
heating module gives an estimate (``syltrimref.heating.conduction_estimate``) from the drawn
positions of the heaters, the driver and the 36 pair units. Each heater unit and the driver is a
point source on the surface of a silicon half-space with k = 148 W/m K, whose rise at distance r
is P / (2 pi k r), averaged over the pair. On top of that the whole die warms by all the power that
HEAT adds to the supply (VDD times the change of I(VDD)). We assume a die of 2 by 2 by 0.3 mm
(1.96 mJ/K) for the tester's 5 ms wait, and a package of 50 to 100 K/W junction to ambient once
settled. The tempco bench multiplies each rise by its own slope of d(k) per kelvin, 24.5 uV a code
per K at tt. The table above gives the figures at each corner.

In plain words, conduction gives the pair about 23 mK per mW of heater power instead of the
specification's 10 K per mW, more than 400 times less. After the tester's 5 ms wait d(k) moves by about 1 uV a code, and
once the package has settled, after seconds, by 3 to 9 uV a code. The procedure's own checks need
d(0) - d(15) of at least 2 mV, which is a rise of about 5.5 K at the pair, so with the heaters as
drawn it refuses the readings of a real part as a dead heater rather than returning a wrong code.
The heating procedure therefore needs a heating signal near the model's on silicon, about 10 K
between the heated and unheated readings, shared by Q1, Q2, R1 and R2. That takes a thermally
isolated core or a heater far stronger than 1.5 mW, or the package's slow rise read with a few uV
of resolution, and each has to be shown on characterised parts first. Until then the level trim is
the procedure that silicon can use, with its target from those parts.

Steered test mode
-----------------

Silicon gives the heating procedure about 1 uV a code, so the IP has a second test mode made for
silicon. A steered driver (``ip/steer.spice``) sends a constant current of about 34 mA either
into 16 single near heaters around the pair or into two dump heaters 300 um away, placed
symmetrically about the array's axes. The die's power and the supply current do not follow the
steering, so only the place of the heat moves. The sequencer steers at f_h = 1 kHz, and the tester
reads VREF's component in phase with the steering at each code: the mean over the near halves less
the mean over the dump halves, each half leaving out 50 us after its edge. That difference d(k)
changes sign at the code whose curvature peak lies at the pair's temperature, as in the
specification's mode, and a line through d(k) over the codes around the sign change gives the
code (``syltrimref.procedure.lockin_code``).

The tester holds LOCKIN high, raises TEST and runs TCLK free at 1 MHz. The sequencer then steers
at code 0 for a warm-up of 2000 period pairs (4 s) while the die and package settle at the steered
power, and then holds each code for 250 period pairs (0.5 s). The first half of a code's periods
start near and the second half start dump, so that a linear drift cancels. One trim takes about
12 s of tester time: 4 s of warm-up and 16 codes of 0.5 s. STEN enables the driver and STEER
selects the near heaters. HEAT stays low, and the specification's mode is unchanged with LOCKIN
low.

The conduction map (``syltrimref.heating.steering_map``) gives the rise that the reading sees, with
image sources on a 300 um die with an isothermal bottom (k = 148 W/m K, diffusivity
9.1e-5 m2/s), the near and dump heaters, the driver and the heater feeds as surface sources, at
f_h and with the blanking. The pair reads 0.0199 K per mW steered. Q1 and Q2 read the same rise
within 0.0003 %, and within 0.035 % with any heater moved by 0.5 um or the source size between 1
and 3 um. R2 reads 0.33 % more than R1.

The table gives the steer and lockin benches of the CI run of da80e93. The steer bench reads the
driver at the corner's temperature, and the lockin bench at 25 C, where the tester trims, so their
powers differ at slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - limit (project rows)
   * - steered current, power in the near heaters (steer bench)
     - 34.4 mA, 32.6 mW
     - 31.6 mA, 31.4 mW
     - 37.5 mA, 33.3 mW
     -
   * - largest heater VCE
     - 0.947 V
     - 0.994 V
     - 0.888 V
     - 1.3 V
   * - I(VDD) change from near to dump, share of the steered current
     - -0.006 %
     - -0.015 %
     - 0.003 %
     - 1 %
   * - pair's reading rise (steer bench)
     - 0.646 K
     - 0.624 K
     - 0.661 K
     - at least 0.5 K
   * - power at 25 C, pair's reading rise (lockin bench)
     - 32.6 mW, 0.646 K
     - 30.3 mW, 0.601 K
     - 35.4 mW, 0.702 K
     -
   * - step of d(k) a code
     - 15.7 uV
     - 14.5 uV
     - 17.0 uV
     -
   * - lock-in code, fitted zero, best code of the sweep
     - 7, 7.08, 7
     - 8, 8.11, 8
     - 6, 6.45, 6
     - within 1 code
   * - electrical term, worst of codes 0, 7 and 15
     - 0.130 uV
     - 0.035 uV
     - 0.051 uV
     - 1.4 uV
   * - rms of the fitted zero, estimate from .noise
     - 0.038 code
     - 0.056 code
     - 0.031 code
     - 0.0333 code

The thermal part of d(k) is each code's slope dV/dT at 25 C from a DC sweep, times the pair's
reading rise, with the imbalance and R1 and R2 terms from the map. The electrical part comes from
two 40 us transient windows, one for each steering edge, at codes 0, 7 and 15, with the sampling
load: the settled difference plus 2 f_h times the kick area after the blanking. Both are far below
the step. The noise row is unmet at tt and slow_cold with the present error amplifier, whose PMOS
mirror's flicker noise sets it (see the noise section). Three times the rms must stay within 0.1
code.

Over the 30 mismatch seeds at tt, the lock-in procedure on the thermal part of d(k) alone picks
the best code of the tempco bench's sweep in 24 parts and is one code off in 6 (``signoff sim
signoff/syltrimref.toml tempco --corner tt --samples 30`` on commit 5e399b1, the project's row
``lockin_code_error_mismatch``). The electrical part is left out there, because it reads at most
0.13 uV against 14.5 uV a code at the corners.

The two modes claim different things. The specification's mode is judged by the specification's
rows under its lumped model of 10 K/mW, settled, which gives 365 uV a code, and every figure
above the conduction section holds under that model. The steered mode is built for conduction,
and its figures rest on the conduction map's estimate of the rise, on DC sweeps and on .noise. It
has not been measured on silicon, and the map's die, its isothermal bottom and its point sources
are assumptions that characterised parts must confirm before a production test relies on the
mode.

Area
----

The core, the load and the bias are drawn, and the other blocks are estimated from their devices.
The drawn load and bias take signoff's area figures from the CI run of 7291f96 (the load 29 % above
its estimate, the bias 2 % below it). The steered driver and its dump heaters, added after these
estimates, are not in the table yet. Each device of a block
is drawn by the kit's PCell at its netlist size, and the bounding boxes are summed and doubled
for spacing and wiring. Capacitor arrays pack nearly solid and take 1.1 times their plates. The
drawn core takes 4.33 times its devices' area because of the pair's dummy ring and the heaters'
spacing, so the doubled estimate is on the low side for blocks with matching structures. The
figures come from ``doc/block_areas.py`` on the drawn core of commit de21f4a.

.. list-table::
   :header-rows: 1

   * - block
     - devices other than capacitors (um2)
     - capacitors (um2)
     - area (um2)
   * - core (drawn)
     - 4753
     - 0
     - 20563
   * - load (drawn)
     - 2756
     - 0
     - 7109
   * - amplifier, with the 200 pF on VREF
     - 3067
     - 136254
     - 156014
   * - bias (drawn)
     - 6604
     - 0
     - 12985
   * - start-up
     - 138
     - 0
     - 276
   * - heater driver
     - 2465
     - 4891
     - 10309
   * - tap buffers
     - 116
     - 0
     - 232
   * - macro
     -
     -
     - 207489 (0.21 mm2)

The 200 pF on VREF is two thirds of the macro. It halves the sampling step and sets the loop's
dominant pole (see the design notes), so a chip that already has a large capacitor on its ADC
reference could share it.

Curves
------

The curves are drawn by ``doc/datasheet_plots.py`` from the run folders of the CI run of commit
de21f4a, whose label each plot carries.

.. figure:: plots/vref_codes.png

   VREF of every code from -20 to 85 C at tt, heater off.

.. figure:: plots/tempco.png

   Box tempco after trim at each corner, and at tt for each of the 30 mismatch seeds.

.. figure:: plots/heating_difference.png

   Heated minus unheated VREF at 25 C against the code, at each corner. The procedure picks the
   code where this crosses zero.

.. figure:: plots/psrr.png

   Rejection from VDD to VREF at codes 0 and 15.

.. figure:: plots/startup.png

   Power-up with VDD and VDDD ramped together in 10 us.

.. figure:: plots/loop_gain.png

   Loop gain of the main loop, broken at the amplifier output, at code 0.

.. figure:: core_layout.png

   The drawn core: the 6 by 6 pair array with its dummy ring and the heaters on four sides, and
   below it the three rows of R1, R2 and trim segments with the tap switches.

Views
-----

.. list-table::
   :header-rows: 1

   * - view
     - where
     - what it is
   * - transistor netlist
     - ``ip/*.spice``
     - one block a file, kit devices only
   * - core layout
     - ``layout/core.py``
     - klayout.db script drawing the core (``make layout``), DRC and LVS in ``signoff/core.toml``
   * - behavioural model
     - ``model/syltrimref.va``
     - Verilog-A model of VREF against temperature, code and heater rise (``doc/model.rst``)
   * - sequencer
     - ``rtl/trimseq.sv``
     - synthesisable SystemVerilog, with its testbenches (``doc/logic.rst``) and its routed flow
       (``doc/flow.rst``)
   * - trim procedure
     - ``python/syltrimref/procedure.py``
     - the tester's code choice
