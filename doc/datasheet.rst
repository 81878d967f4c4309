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
       0.9 mA never flows in the core's ground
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
   * - TCLK
     - input
     - VDDD
     - tester step clock, up to 10 MHz, one step a rising edge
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

Every figure below comes from ``signoff run signoff/syltrimref.toml`` in the CI run of commit
ee4bfc3 (``bash .ci/run`` in a clean clone with an empty HOME). The core (pair, R1, R2, trim
array and heaters) is simulated from its Magic extraction of the layout drawn by
``layout/core.py``. The load, amplifier, bias, start-up, heater driver and buffers are not drawn
and are simulated from their transistor netlists with estimated wire loads. Model figures come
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
     - 15.9 ppm/C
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
   * - PSRR at 1 kHz, worst of codes 0 and 15
     - 71.5 dB
     - 68.8 dB
     - 75.7 dB
     - 50 dB
   * - phase margin of the loop
     - 79.3 deg
     - 82.4 deg
     - 74.8 deg
     - 55 deg
   * - gain margin of the loop
     - 21.6 dB
     - 21.2 dB
     - 22.0 dB
     - 10 dB
   * - start-up error 50 us after a 10 us supply ramp
     - 0.0008 %
     - 0.0017 %
     - 0.0008 %
     - 1 %
   * - supply current, heater off, sampling load running
     - 17.5 uA
     -
     -
     - 40 uA
   * - heater power in test mode
     - 1.49 mW
     - 1.37 mW
     - 1.64 mW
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
   * - VREF shift with the heater on and no heating
     - 9.8 uV
     - 31.8 uV
     - 14.3 uV
     - 30 uV (unmet at slow_cold, see below)
   * - model against transistors, every code, -20 to 85 C
     - 0.070 mV
     - 0.057 mV
     - 0.132 mV
     - 0.3 mV

The heater coupling at slow_cold is the one figure not met. It comes from the first operating
point of the run (code 7) alone, while the other 15 codes read 6.7 to 8.2 uV. The DC solution of
the whole reference at slow_cold lands up to 31 uV apart when solved from different starting
points, so the simulation does not resolve this limit there. The design notes give the runs.

The sequencer passes its self-checking testbench and its reset test with no failure and no unknown
output, and its routed layout from the stock OpenROAD flow has no routing violation, 27.5 ns of
setup slack at the slow corner and 0.088 ns of hold slack at the fast corner, both with a 5 %
derate.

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

Curves
------

The curves are drawn by ``doc/datasheet_plots.py`` from the run folders of the CI run of commit
ee4bfc3, whose label each plot carries.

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
