Calibration logic flow
======================

The calibration logic (``rtl/cal_sar.sv``, top ``cal_sar``) goes through the
stock OpenROAD-flow-scripts of the kit on platform ``ihp-sg13g2``, from
synthesis to a routed, filled layout. The flow is timed at its slow and fast
library corners with a 5% derate, and the final layout is then timed again at
each corner alone with OpenSTA on the extracted wires.

Running the flow
----------------

You run the flow and print its figures with::

    make cal-flow-bench

``make cal-logic`` runs the logic benches in Icarus first (see Calibration
logic, section Verification) and then the same flow. ``flow/run.sh`` alone runs
the flow without printing figures.

The flow always starts from an empty ``build/flow``. It reads the stock flow in
``$FLOW_HOME`` and writes nothing there, because ``WORK_HOME`` points to
``build/flow`` and the design configuration is ``flow/config.mk``. The stock
flow's own output goes to ``build/flow/flow.log``, so that none of its lines can
be read as a figure. It runs on 2 threads (set ``FLOW_CORES`` to change that).

The final views are in ``build/flow/results/ihp-sg13g2/cal_sar/base``
(``6_final.odb``, ``6_final.gds``, ``6_final.v``, ``6_final.spef``), and the
timing reports of the final layout are ``final_timing_slow.rpt`` and
``final_timing_fast.rpt`` in ``build/flow/reports/ihp-sg13g2/cal_sar/base``.

Figures
-------

``flow/report.py`` reads the final reports and prints these figures. It exits
non-zero, and prints no figure, when a report is missing, when a slack line
cannot be read, when a timing report holds a warning or an error, or when the
router's violation count and its DRC report disagree.

======================= =======================================================
Figure                  Source
======================= =======================================================
``setup_slack_slow_ns`` worst max-delay slack (setup, recovery, gating and the
                        reset bound) at the slow corner alone
``hold_slack_slow_ns``  worst min-delay slack (hold, removal, gating) at the
                        slow corner alone
``setup_slack_fast_ns`` as above, fast corner
``hold_slack_fast_ns``  as above, fast corner
``route_violations``    violations left by the detailed router, from its
                        metrics, checked against its DRC report
``cell_count``          standard cells of the final layout, fill excluded
``cell_area_um2``       their area
======================= =======================================================

Each corner is timed in its own OpenROAD session that loads only that corner's
Liberty, ``6_final.odb``, the constraints with the clock tree marked as built
(propagated clocks) and ``6_final.spef``. The platform's OpenRCX rules hold one
nominal corner, so both corners read the same extraction.

Settings
--------

These are the settings of ``flow/config.mk`` that differ from the platform's
defaults.

============================== =================================== =================================================
Variable                       Value                               Reason
============================== =================================== =================================================
``SYNTH_HDL_FRONTEND``         ``slang``                           Yosys reads the SystemVerilog with its built-in
                                                                   ``read_slang``, which defines ``SYNTHESIS``, so
                                                                   the kit's ``sg13g2_lgcp_1`` is the clock gate.
``CORNERS``                    ``slow fast``                       The flow repairs both corners, not one.
``SLOW_LIB_FILES``             kit ``slow_1p08V_125C``             Taken from the kit, whose Liberty is revision
                                                                   0.1.4. The copy in the platform folder is 0.1.3.
``FAST_LIB_FILES``             kit ``fast_1p32V_m40C``             As above.
``TYP_LIB_FILES``              kit ``typ_1p20V_25C``               Synthesis maps to the same revision.
``CORE_UTILIZATION``           30                                  Room for hold buffers in a small block.
``PLACE_DENSITY``              0.60                                Follows from the utilization.
``MAKE_TRACKS``                pitch 0.48 in x, 0.42 in y          The platform's tracks miss the cells' grid on
                                                                   Metal1 to Metal5.
``FASTROUTE_TCL``              layer adjustment 0.3                Global routing leaves 30% of each layer free,
                                                                   which spares the detailed router congestion
                                                                   (the platform uses 0.05).
``CTS_CLUSTER_SIZE``           8                                   Liberty's fanout limit of 8 binds clock nets.
``CTS_BUF_DISTANCE``           100                                 Buffers the root so it stays within that limit.
``SKIP_CTS_REPAIR_TIMING``     1                                   Timing is repaired in ``POST_CTS_TCL`` instead.
``POST_CTS_TCL``               ``flow/post_cts.tcl``               Sets ``::clock_tree_built``, reads the SDC again
                                                                   (from ``CAL_SAR_SDC``, because the flow unsets
                                                                   ``SDC_FILE`` by then), repairs and legalises.
``HOLD_SLACK_MARGIN``          0.1 ns                              Margin over the single nominal extraction.
``FILL_CELLS``                 ``sg13g2_fill_1 sg13g2_fill_2``     Fill without decap cells.
============================== =================================== =================================================

Constraints
-----------

``flow/constraint.sdc`` is read by the flow at every step and by the final
timing.

=========================== ===================================================
Item                        Constraint
=========================== ===================================================
``clk``                     the 32.768 kHz bench clock, period 30517.578 ns
``cmp``                     input delay 0 to half a period
``rst_n``                   input delay 0, max delay 1000 ns, no hold check
every output                output delay 0 to 20% of the period, 10 fF load
every input                 driven by ``sg13g2_buf_1``
fanout                      at most 8
derate                      0.95 early, 1.05 late, on cell and net delays
=========================== ===================================================

The comparator resolves within half a cycle of ``cmp_clk`` and holds its result
until ``cmp_clk`` falls a cycle later, so a minimum delay of 0 on ``cmp`` is
pessimistic for hold. ``rst_n`` is released without a clock and passes the
two-flop synchroniser, so its removal check is cut and its recovery check keeps
a loose bound of 1000 ns. That bound is the worst max-delay path at both
corners.

Results
-------

The figures come from the extracted layout (routed with OpenRCX parasitics).
They were printed by ``make -s cal-logic`` on this tree, whose flow took 77
CPU-seconds (about 65 s on 2 threads). A second run gave the same figures.

========================================== ============= =============
Check                                      Slow corner   Fast corner
========================================== ============= =============
Max-delay slack of the ``rst_n`` bound     999.610 ns    999.841 ns
Setup slack of ``cmp`` to ``code[5]``      15257.523 ns  15258.247 ns
Hold slack into ``reset_pipe[1]``          0.278 ns      0.117 ns
Removal slack into ``count[0]``            0.443 ns      0.171 ns
Slew, capacitance and fanout violators     0             0
========================================== ============= =============

Each row is the worst path of its kind. The worst setup path of the search
registers is the one from ``cmp``, and the worst hold and removal paths start at
the synchroniser flops.

The flow's own multi-corner timing gave the same worst hold slack, 0.117 ns.

=============================== ==============================================
Item                            Result
=============================== ==============================================
Route violations                0 (32 after the first router pass)
Antenna violations              0
Standard cells                  193: 31 flip-flops, 1 clock gate, 106 logic
                                cells and inverters, 18 clock buffers, 3
                                clock inverters, 34 timing-repair buffers
Cell area                       3117 um2 (2582 um2 after synthesis, 139 cells)
Die                             127.8 um by 127.8 um, core 8361 um2
=============================== ==============================================

The hold repair inserted delay cells on ``cmp``, whose minimum input delay is 0
while the clock reaches the registers about 0.4 ns late. The clock tree
balances the ungated branch (synchroniser and clock gate) against the gated
branch with a chain of buffers.

What is left out
----------------

LVS is not run. The stock flow's ``make lvs`` runs no comparison as installed,
because the platform sets no ``KLAYOUT_LVS_FILE``. The target then writes "LVS
not supported on this platform" into ``6_lvs.lvsdb`` and exits without an error.

The KLayout DRC of the stock flow (``make drc``, the platform's minimal deck) is
not part of the bench. One run of it on this layout, outside the bench,
reported 15 items, every one a density rule over the whole die (Activ, GatPoly
and Metal1 to TopMetal2 fill). They concern the fill density of the chip and
were not pursued for the block. With the flow's metal fill turned on
(``USE_FILL = 1``), 13 remained and only the TopMetal items cleared, so the flow
leaves fill off.

Both corners are timed on one nominal extraction, not on maximum and minimum
RC. The hold margin of 0.1 ns is meant to cover the difference, which was not
measured.

Problems met
------------

CPU time line
    ``flow/run.sh`` first read the output of ``times`` through a pipe. The read
    ended without a newline and returned an error, so the script stopped under
    ``set -e`` after a good flow. The script now writes ``times`` to a file in
    the main shell and converts it with ``awk``.
