Layout
======

Three blocks are drawn: the core, the collector load and the bias. Each is a short klayout.db
script in ``layout/`` run by ``make layout``, which writes ``build/gds/<block>.gds``. The scripts
share only the drawing primitives of ``layout/canvas.py`` (the kit's layer numbers, boxes, wires,
via stacks, labels and PCells), and every wire is a straight, hand-placed piece. Each block has
its own sign-off configuration (``signoff/core.toml``, ``signoff/load.toml`` and
``signoff/bias.toml``) with the kit's DRC, Magic and netgen LVS, the extraction and its own rows
on the block alone. The figures are made by ``doc/layout_png.py`` from the GDS (run ``make layout``
first). The amplifier, the start-up circuit, the heater driver and the steered driver are not
drawn yet, and the main configuration simulates only the core's extraction.

Core
----

The core is drawn by ``layout/core.py``. It
writes ``build/gds/core.gds`` and ``build/layout/core_positions.json``, the centre of every
device in um from the pair's centre, which the heating map in ``syltrimref.heating`` reads. The
npn13G2 units are the kit's drawn cell from ``sg13g2_pr.gds``, and the rppd units and tap
switches come from the kit's PCells. Every wire is a straight, hand-placed piece.

.. image:: core_layout.png

Floorplan
~~~~~~~~~

The 36 pair units sit in a 6 by 6 array at a 9 um pitch, inside a ring of 28 dummy units whose
terminals are all tied to VSS. A p+ guard ring, 36.5 um from the centre, ties the substrate. Q1's
four units form a pinwheel at (-2.5, 0.5), (-0.5, -2.5), (0.5, 2.5) and (2.5, -0.5) pitches, so
there is one of them in each of the columns and rows at +-0.5 and +-2.5 pitches, and the set
looks the same after a quarter turn about the centre.

Each pair row carries its nets on Metal3 tracks (C1, C2, E, E2) and its bases on a Metal1 bar.
The tracks meet vertical Metal4 spines: C1, VB and C2 run up to the top edge, where they are
labelled, and E and E2 run down to the resistors.

Two sets of heaters surround the guard ring. The 16 near heaters of the steered mode are single
units 40.5 um from the centre, four to a side at 15.055 and 24 um either side of the axis. They
are all drawn in the same orientation rather than turned with their side, because turning them
would shift each heater along its side and cost balance. Each is diode connected on a Metal1
plate above the unit, and its collector and base rise through stacked via arrays to HN, a 6.4 um
TopMetal2 ring over the row. The emitter rises to Metal5, moves 4.5 um sideways and reaches VSSH
through a 2.4 um TopMetal1 strap. The p+ rings of the near heaters lie less than 0.5 um from the
guard ring, so pSD (and on the bottom row Activ as well) fills the gap.

The HEAT heaters form four stacks of two units, one stack on each side, 48.5 um from the centre
and 22.615 um either side of the axis, just outside the near heaters. HC is a Metal5 ring around
them, and VSSH a 6 um TopMetal1 ring outside HC, which both sets of heaters share.

The via arrays and rings are sized for the steered current of up to 38 mA, 2.4 mA a heater. Each
near heater has nine cuts on every via level below Metal5 and four TopVia1, and the rings carry
under 7 mA/um. The rings' own resistance spreads the heaters' currents. With both nets fed at
the top of the core, where the floorplan's feeds arrive, and each heater taken as 30 Ohm of slope
(the diode and its via stacks), the 34 mA splits into 2.02 to 2.29 mA a heater.

R1, R2 and the trim segments are 89 rppd units (w = 2 um, l = 11 um) in three rows of 30 below
the pair. Every row holds six R1 units, in columns 2, 7, 12, 17, 22 and 27, and R2 fills the
rest, so both resistors see the same spread of the heater's field. Two shorted dummies end each
row. The 15 tap switches sit in a row under the last resistor row, each below its segment, with
a substrate tie under them. The TAP ports are labelled on the gate pads.

The heater driver's PMOS is outside the core. It is placed on the vertical axis, 300 um above
the pair's centre, which is the position recorded as ``driver`` in the positions file. At 120 um
its heat raised the pair by 7.7 K at fast_hot, and the procedure refused the heating map's
readings there (see the design notes).

Placement of Q1 and the heaters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four units on a 6 by 6 grid cannot give Q1 the same second moment as Q2, because the sums of
squares on the grid never reach the array's mean. The pinwheel gives the same centroid as Q2,
equal moments in x and y and no xy term:

.. list-table::
   :header-rows: 1

   * - moment (pitch squared)
     - Q1
     - Q2
   * - mean x, mean y
     - 0
     - 0
   * - mean x squared, mean y squared
     - 3.25
     - 2.875
   * - mean xy
     - 0
     - 0

An earlier layout put Q1 on one diagonal, with a mean xy of 3.25 pitch squared. That was
harmless for heaters with four-fold symmetry, but a source off the array's axes, such as a dump
heater of the steered mode, then heated Q1 and Q2 unequally. The pinwheel removes that term.
Q1 and Q2 are also both symmetric about the centre, so any part of a field that changes sign
through the centre (a gradient, or one side's heaters running warmer than the other's) cancels.

The difference in the squared terms is cancelled by the higher terms of the heaters' field. For
the near heaters this is done by their offsets. For the HEAT heaters, their offset along each side
is set to 22.615 um at 48.5 um, where their field's pair difference crosses zero. The balance
depends on that offset by about 27 mK per um, so it must not be moved without rerunning the map.
The HEAT heaters' earlier places, 16.55 um at 46 um, give the pinwheel 200 mK (1.3 %), about ten
codes.

Heating map
~~~~~~~~~~~

The static map of the HEAT mode (``heating.core_map``) uses 1.5 mW in the HEAT heaters and
1.7 mW in the driver (3.6 V, fast corner), with the scale set so that the heaters alone give the
pair 10 K/mW.

.. list-table::
   :header-rows: 1

   * - figure
     - heaters only
     - with the driver
     - limit
   * - Q1 mean rise minus Q2 mean rise
     - -0.28 mK
     - 0.28 mK
     - 10 mK
   * - R1 mean rise minus R2 mean rise
     - -0.019 K
     - -0.020 K
     - 0.3 K
   * - Q2 mean rise
     - 15.0 K
     - 17.9 K
     -

The offset of 22.615 um splits the driver's share, so that both columns stay under a third of a
millikelvin. One code is about 20 mK.

The steered map (``heating.steering_map``) is the lock-in reading of the near heaters against
the dump heaters of ``layout/floorplan.json`` at 1 kHz with 50 us of blanking, the feeds
included. Its spread is the worst imbalance when any one heater, near or dump, moves by 0.5 um in
x or y, with sources 1, 2 and 3 um wide.

.. list-table::
   :header-rows: 1

   * - figure
     - drawn core
     - limit
   * - pair rise of the reading
     - 19.85 K/W
     -
   * - Q1 less Q2, of the pair's rise
     - 0.0003 %
     - 0.05 %
   * - the same, worst over moves and sizes
     - 0.035 %
     - 0.1 %
   * - R2 less R1, of R1's rise
     - 0.33 %
     -

The worst case of the spread is a 1 um source with one heater of the bottom row moved by 0.5 um
along its side. With the near heaters' currents spread by the rings' resistance as given above,
the imbalance is 0.002 %.

``tests/test_layout.py`` draws the core and checks these limits.

Sign-off
~~~~~~~~

``signoff run signoff/core.toml`` runs the kit's DRC, Magic and netgen LVS, the extraction and the
project's two rows on the core alone, at the three corners of the specification. The rows come
from ``benches/core_balance.sp``, which forces VB to 1.04 V and both collectors to 1.2 V and reads
I(C1)/I(C2) with every tap off and with tap 15 on.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted core
     - limits
   * - core size
     - 123.0 x 186.2 um (22,896 um2)
     -
   * - DRC errors
     - 0
     - 0
   * - LVS
     - 164 devices and 22 ports match
     -
   * - wiring capacitance
     - 847 fF
     -
   * - I(C1)/I(C2), code 0
     - 0.898 to 0.919
     - 0.85 to 0.97
   * - I(C1)/I(C2), code 15
     - 1.116 to 1.142
     - 1.06 to 1.20

The planted fault ``tests/faults/q1_unit_on_c2.patch`` moves one of Q1's places off the grid,
so that unit is drawn as a Q2 unit. LVS reports three Q1 emitters against four and 33 Q2
emitters against 32.

Load
----

``layout/load.py`` draws the collector loads and their cascodes (``ip/load.spice``). RL1 and RL2
are ten rppd units each (1 by 96 um), placed in one row at a 2.4 um pitch in the order ABBA five
times, so both chains have their centroid at the middle of the row. Two shorted dummies end the
row on each side, each covered by Metal1 from end to end and tied to the p+ guard ring, which is
VSS. Neighbouring units of a chain are joined by a Metal1 bar between their end pads, and the
others by a Metal1 track 1.2 um further out. The tracks of one chain always span the bars of the
other, so the chains never cross. VDD enters at the first unit of each chain, and D1 and D2 leave
the last ones on Metal2.

The cascodes MC2 and MC1 sit above the row with the gate diode MG between them, mirrored about
it, under one thick-oxide box. A Metal1 bar joins the three gates to MG's drain.

.. image:: load_layout.png

Bias
----

``layout/bias.py`` draws the bias block (``ip/bias.spice``) in two rows of rppd units at a 2 um
pitch. The upper row is the divider to VB: Ra's three units sit at places 3, 11 and 19 of its 23
places, so Ra and Rb both have their centroid on the middle place. Ra's links run on the far
tracks and Rb's on the near ones, on Metal2, as in the core. The lower row is the 25-unit
reference string from VREF into the NB diode, its units joined pad to pad on Metal1. Each row
ends in a shorted dummy on both sides, tied to the guard ring. Under the rows, XMPC and XMPG
share one n-well side by side, and XMNC and XMNR sit side by side with their gates joined in
poly.

.. image:: bias_layout.png

Sign-off of the load and the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/bias.toml`` on commit 0b69100 and ``signoff run signoff/load.toml`` with the
load's present bench, both SIGNOFF PASS. The load's bench (``benches/blocks/load_balance.sp``)
sinks the core's 2 uA from each collector, holds VREF at 1.2 V and feeds 0.87 uA into VCG in place
of the bias block's copy of its reference. The cascodes then pass equal currents, so the ratio of
the two load drops shows the loads' balance. A first form of the bench held both collectors at a
voltage, and its current ratio showed only the cascodes, which set the currents there. The bias
block's bench
(``benches/blocks/bias_divider.sp``) holds VREF at 1.2 V and VCG at 2.0 V. The extractions hold
capacitance only, so both rows read exactly the schematic's figures.

.. list-table::
   :header-rows: 1

   * - figure
     - load
     - bias
   * - size
     - 61.4 x 115.8 um (7,109 um2)
     - 60.4 x 215.0 um (12,985 um2)
   * - DRC errors
     - 0
     - 0
   * - LVS
     - 23 devices and 8 ports match
     - 52 devices and 6 ports match
   * - wiring capacitance
     - 436 fF
     - 881 fF, 809 fF of it on VSS
   * - row
     - drop ratio RL1/RL2 = 1.000 at the three corners (0.98 to 1.02), drops 0.450 to 0.540 V
     - VB/VREF = 0.86957 at the three corners (0.86783 to 0.87130)

Both extractions drop the shorted dummies in LVS, as the core's does. The planted fault
``tests/faults/load_gate_bar_short.patch`` stops the cascode gate bar at MG, so MC1's gate
floats, and LVS catches it: the layout has 10 nets against 8, and port VCG lacks three gates.
Density and antenna rules are not run on either block.
