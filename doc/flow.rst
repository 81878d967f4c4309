Sequencer layout flow
=====================

trimseq is hardened with the stock OpenROAD flow scripts for ihp-sg13g2. ``flow/trimseq/config.mk``
sets the design and the few settings that differ from the platform's defaults, and
``benches/flow.py`` runs the flow and reads its results. ``make flow`` runs it on its own, and
``signoff run`` runs it once as the bench ``flow``.

The flow reads the SystemVerilog through yosys' built-in slang front end and repairs timing at the
slow and the fast corner together (``CORNERS = slow fast``). The clock tree is held to clusters
of 8 because of the library's fanout limit. The routing tracks are set on the cells' own grid
(0.48 um in x, 0.42 um in y on Metal1 to Metal5) with a global-routing layer adjustment of 0.3,
which cut detailed routing from 137 s to 56 s on this block.

Constraints
-----------

``flow/trimseq/constraint.sdc`` clocks TCLK at 10 MHz, the tester's fastest clock in either
test mode. TEST, LOCKIN, RSTN and TRIM arrive half a period after TCLK, and the outputs are
required 20 ns before the next edge. The outputs drive the sg13g2_buf_1 cells beside the analog
macro. The clock's uncertainty is 1 ns for setup and 0.1 ns for hold. With 1 ns on hold as well,
the lock-in counters' 69 flip-flops each asked for about 0.9 ns of hold padding, and the hold
repair ran out of buffers before CTS finished. Jitter does not reach a check between launch and
capture on the same edge, and the tree's skew is timed from the routed clock after CTS, so the
hold figure keeps only a small allowance.

Sign-off figures
----------------

After routing, ``flow/trimseq/sta.tcl`` times the final database with its parasitics at one
corner at a time, with a derate of 5 % (early paths at 0.95, late paths at 1.05): setup with the
slow library (1.08 V, 125 C) and hold with the fast one (1.32 V, -40 C).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - routing violations after detailed routing
     - 0
     - 0
   * - worst setup slack, slow corner
     - 26.9 ns
     - at least 0
   * - worst hold slack, fast corner
     - 0.088 ns
     - at least 0

The figures come from ``signoff sim signoff/syltrimref.toml flow`` on commit 2560090, which took
102 s.
