Core layout
===========

The core is drawn by ``layout/core.py``, a short klayout.db script run by ``make layout``. It
writes ``build/gds/core.gds`` and ``build/layout/core_positions.json``, the centre of every
device in um from the pair's centre, which the heating map in ``syltrimref.heating`` reads. The
npn13G2 units are the kit's drawn cell from ``sg13g2_pr.gds``, and the rppd units and tap
switches come from the kit's PCells. Every wire is a straight, hand-placed piece.

.. image:: core_layout.png

The figure is made by ``doc/core_layout.py`` from the GDS (run ``make layout`` first).

Floorplan
---------

The 36 pair units sit in a 6 by 6 array at a 9 um pitch, inside a ring of 28 dummy units whose
terminals are all tied to VSS. A p+ guard ring around the array ties the substrate. Q1's four
units lie on the diagonal at (-2.5, -2.5), (-0.5, -0.5), (0.5, 0.5) and (2.5, 2.5) pitches, so
that there is one of them in each of the columns and rows at +-0.5 and +-2.5 pitches.

Each pair row carries its nets on Metal3 tracks (C1, C2, E, E2) and its bases on a Metal1 bar.
The tracks meet vertical Metal4 spines: C1, VB and C2 run up to the top edge, where they are
labelled, and E and E2 run down to the resistors.

The heaters form four stacks of two units, one stack on each side of the pair, 46 um from the
centre and 16.55 um either side of the axis. HC and VSSH are two Metal5 rings around them.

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
-------------------------------

Four units on a 6 by 6 grid cannot give Q1 the same second moment as Q2, because the sums of
squares on the grid never reach the array's mean. The diagonal places give the same centroid as
Q2 and equal moments in x and y:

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
     - 3.25
     - -0.406

The xy term is cancelled by the heaters' four-fold symmetry and by a driver on an axis. The
difference in the squared terms is then cancelled by the higher terms of the heaters' field,
which is why the heaters' offset along each side is set to 16.55 um. The balance depends on that
offset by about 50 mK per um, so it must not be moved without rerunning the map.

Heating map
-----------

The map uses 1.5 mW in the heaters and 1.7 mW in the driver (3.6 V, fast corner), with the
scale set so that the heaters alone give the pair 10 K/mW.

.. list-table::
   :header-rows: 1

   * - figure
     - heaters only
     - with the driver
     - limit
   * - Q1 mean rise minus Q2 mean rise
     - 0.16 mK
     - 0.54 mK
     - 10 mK
   * - R1 mean rise minus R2 mean rise
     - -0.02 K
     - -0.02 K
     - 0.3 K
   * - Q2 mean rise
     - 15.0 K
     - 17.6 K
     -

``tests/test_layout.py`` draws the core and checks these limits.

Sign-off
--------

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
     - 117.4 x 175.2 um (20,563 um2)
     -
   * - DRC errors
     - 0
     - 0
   * - LVS
     - 148 devices and 21 ports match
     -
   * - wiring capacitance
     - 691 fF
     -
   * - I(C1)/I(C2), code 0
     - 0.898 to 0.919
     - 0.85 to 0.97
   * - I(C1)/I(C2), code 15
     - 1.116 to 1.142
     - 1.06 to 1.20

The planted fault ``tests/faults/q1_unit_on_c2.patch`` moves one of Q1's places off the grid,
so that unit is drawn as a Q2 unit. LVS reports three Q1 emitters against four, and both rows
fail too (0.761 and 0.962 at tt).
