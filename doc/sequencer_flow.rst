Sequencer flow
==============

The self-test sequencer ldo_selftest is synthesised, placed and routed on sky130hd cells by the
stock OpenROAD-flow-scripts in ``$FLOW_HOME``, which is used as installed. Its design
configuration lives in ``flow/ldo_selftest/``, and ``scripts/sequencer_flow.py`` runs the flow
from RTL to GDS, times the routed block at the slow and the fast Liberty corner, counts what the
route left, and prints three figures for bench sequencer_flow. Synthesis gives 175 cells, of which
38 are flip-flops, and the routed block holds 270 instances (fill cells aside) on a die of
75.1 by 75.1 um.

Running the flow
----------------

You run the flow by hand with ``make flow``, which writes everything under ``build/flow``, or as
the bench with ``signoff sim signoff/flashstart.toml sequencer_flow --corner tt``, which runs it
in the bench's own folder (``$SIGNOFF_DIR``). Each run empties the flow's folders first, so that
no step is reused from an older run. Nothing is written under ``$FLOW_HOME``. The flow uses two
threads (``NUM_CORES = 2``) and took 96 s on this machine. The bench ignores the analog corner,
because the script times its own Liberty corners.

The script reports each step on stderr and prints the figures on stdout. It exits non-zero when a
step fails, a report is missing, or a figure can't be read. The parsing code is in
``flashstart/flow_reports.py`` and its tests in ``tests/test_flow_reports.py``.

``make flow-png`` draws the routed GDS into ``doc/img/ldo_selftest_layout.png`` with
``scripts/layout_png.py`` and the kit's KLayout layer properties, and runs the flow first if the
GDS is older than its sources.

.. image:: img/ldo_selftest_layout.png
   :alt: routed ldo_selftest on sky130hd

Flow settings
-------------

============================== ================================================================
setting                        value
============================== ================================================================
``SYNTH_HDL_FRONTEND``         slang, which reads the package that holds LIMIT
``CORNERS``                    slow fast
``SLOW_LIB_FILES``             sky130_fd_sc_hd__ss_100C_1v60.lib
``FAST_LIB_FILES``             sky130_fd_sc_hd__ff_n40C_1v95.lib
``HOLD_SLACK_MARGIN``          0.1 ns (``SETUP_SLACK_MARGIN`` the same)
``SKIP_CTS_REPAIR_TIMING``     1, with timing repaired in ``post_cts.tcl``
``CORE_UTILIZATION``           35%, ``PLACE_DENSITY`` 0.55
============================== ================================================================

The port budgets count from the mean clock arrival at the registers, which is only known once
the tree is built. The SDC is therefore sourced again in ``post_cts.tcl``, after
``::clock_tree_built`` is set, and the repair follows. The flow has unset ``SDC_FILE`` by then,
so ``config.mk`` passes the path as ``SEQUENCER_SDC``. Note that ``padding.tcl`` pads every
``sky130_fd_sc_hd__conb_1`` by one site on each side, and it is sourced before each legalisation
(detailed placement, CTS, the post-CTS repair and global route), because a tie cell right beside
some cells breaks npc.2 in the GDS.

Constraints
-----------

``flow/ldo_selftest/constraint.sdc`` names only ports and clocks, since sign-off reads the layout
flat. A 5% derate (early 0.95, late 1.05) applies to cells and nets.

============== ===================================== ================================================
item           constraint                            reason
============== ===================================== ================================================
clk            100 ns, uncertainty 0.2 ns setup and  10 MHz tester clock
               0.05 ns hold
start, outputs 20 ns max, 0 ns min, from the mean    tester timing, driven by buf_2, 10 fF loads
               clock arrival
pg             clock of its own, max delay 10 ns     asynchronous to clk; two-flop synchroniser and a
               into clk, no hold check               flop clocked by its fall that catches a glitch
                                                     of any width
armed,         max delay 10 ns into the drop flop,    data and asynchronous clear of that flop,
drop_hold      no hold or removal check              from the clk domain
rst_n          max delay 10 ns, no removal check,    asynchronous reset with no synchroniser
               no input delay
============== ===================================== ================================================

Timing and violations
---------------------

After the route, ``flow/ldo_selftest/timing.tcl`` opens ``6_final.odb`` in OpenROAD with one
Liberty corner loaded, reads the flow's ``6_final.spef`` and the SDC, propagates the clocks and
sets the 5% derate again. It runs once at the slow corner and once at the fast corner. The
figures are the worst setup and the worst hold slack over both runs, and recovery, removal and
the max-delay bounds count as setup and hold checks.

The violation count is the sum of the detailed router's DRC markers in ``5_route_drc.rpt``
(which must agree with the router's last count in its log), the nets that the final antenna check
reports, and the slew, capacitance and fanout violations in the flow's final metrics.

Results
-------

The figures below come from ``make flow`` on the sources that hold this file. The slow and fast
columns are the script's progress lines of the same run, in ns, and the last whole sign-off run
of bench sequencer_flow printed the same figures.

=================== ========== ========== ========== ==========
figure              slow       fast       printed    limit
=================== ========== ========== ========== ==========
setup_slack_ns      8.010      9.459      8.010      at least 0
hold_slack_ns       0.439      0.127      0.127      at least 0
violations                                0          at most 0
=================== ========== ========== ========== ==========

The setup figure is set by the 10 ns bound on rst_n, not by the clock. The worst path between
clk registers and ports has 77.2 ns of setup slack at the slow corner (``timing_slow.log`` in
the run folder).

What is not covered
-------------------

LVS is not run, because the flow's ``make lvs`` fails as installed. The flow's KLayout DRC
(``make drc``) is not run either, and no sign-off configuration checks the sequencer's GDS. The
bench judges only the three figures above.
