.. ----------------------------------------------------------------------------
.. flow.rst   the logic through the stock OpenROAD flow
.. ----------------------------------------------------------------------------

==========================
Logic implementation flow
==========================

1. Flow
=======

``flow/flow.py`` runs the logic in ``rtl/`` (top ``munsspll_logic``, with its register
block) through the stock OpenROAD-flow-scripts of the ihp-sg13g2 platform, from synthesis to the
final report. It calls the flow's own Makefile (``$FLOW_HOME``, ``/opt/orfs/flow`` by default)
with ``flow/config.mk`` as the design configuration and a work folder of its own,
``build/flow/orfs`` by hand or ``$SIGNOFF_DIR/orfs`` under signoff. The work folder is deleted
before every run, and nothing is written into ``$FLOW_HOME``. ``make flow`` and
``signoff sim signoff/munsspll.toml flow`` both run it.

Yosys reads the sources through ``read_slang`` and synthesises them flat. The floorplan,
placement, clock tree, global and detailed routing and fill are the stock steps. The final
step extracts the routed layout with OpenRCX and times it at both corners. A hook after the
stock final report writes the worst setup and hold slack and the power of each corner to
``6_corners.rpt``, and the bench reads its figures from that report and from the stage
metrics, as the table below shows. The bench fails when make fails, or when a report, a corner,
a line or a number is missing or does not parse.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Source
   * - ``setup_slack_slow_ns``, ``hold_slack_slow_ns``, ``setup_slack_fast_ns``,
       ``hold_slack_fast_ns``
     - ``worst_slack -max`` and ``-min`` of each corner in ``6_corners.rpt``
   * - ``route_violations``
     - ``detailedroute__route__drc_errors`` of the detailed routing step
   * - ``area_um2``, ``cells``
     - core area and standard-cell count (fill excluded) of the final step
   * - ``power_mw``
     - the larger total of the two corners' ``report_power`` in ``6_corners.rpt``

The flow's ``make lvs`` fails as installed and is not run. The merged GDS is written but not
checked here.

2. Constraints
==============

``flow/munsspll_logic.sdc`` holds the clocks and port budgets below, a derate of 5% on every
cell and net (0.95 early, 1.05 late), 0.20 ns of setup and 0.05 ns of hold uncertainty, a
sg13g2_buf_4 driving every input and 10 fF on every output.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Clock or port
     - Constraint
   * - clk_ctrl
     - 8.0 ns (125 MHz)
   * - fb
     - 3.5 ns, the oscillator's highest frequency (9.09 GHz at fast) divided by 32, with both
       edges used by the edge counter
   * - clk_ctrl and fb
     - fb reaches clk_ctrl only as Gray-coded counts through two-flip-flop synchronisers, so
       paths between the clocks are bounded at 3.0 ns without clock latency, under one fb
       period, and have no hold check
   * - APB inputs (paddr, psel, penable, pwrite, pwdata)
     - 2.0 ns maximum and 0.2 ns minimum after clk_ctrl
   * - APB outputs and analog controls (prdata, pready, band, band_slow, fll_en, ss_en,
       dll_en, vctrl_preset, dll_preset, div_reset, lock, fail)
     - 2.0 ns maximum and 0.0 ns minimum before clk_ctrl
   * - fll_active, phase_far, comp_hi, comp_lo, dll_eor, rst_n
     - asynchronous into synchronisers, bounded at 4.0 ns without clock latency, no hold check

The port delays count from the clk_ctrl port, not from the mean clock arrival at the registers.

3. Settings
===========

The table below gives the settings of ``flow/config.mk`` that differ from the platform's and
the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 32 18 50

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the sources are SystemVerilog
   * - ``CORNERS``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - slow (1.08 V, 125 C), fast (1.32 V, -40 C)
     - with one corner loaded the flow repairs that corner alone
   * - ``HOLD_SLACK_MARGIN``
     - 0.10 ns
     - hold is repaired with room at both corners
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 50%, 0.65
     - the block routes without violation, in a core a fifth smaller than at 40%
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock nets, leaves and root alike
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid and cost the router detours
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - together with the tracks above, routing took a third of the time on this kit in the
       sign-off tool's notes (not compared on this block)
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells are left out of the fill, as the sign-off tool's notes on ihp-sg13g2
       advise
   * - ``PRE_FINAL_REPORT_TCL``
     - input activity 0.1, duty 0.5
     - states the activity of the power report
   * - ``POST_FINAL_REPORT_TCL``
     - ``6_corners.rpt``
     - the stock report gives slack over both corners at once

``NUM_CORES`` is 1, so OpenROAD runs one thread. ``SKIP_REPORT_METRICS`` is not set, because no
input gates a clock and the stock report ends.

4. Figures
==========

The table below gives the figures of a hand run of ``make flow`` on the main line at commit
38a44b9 with the bounded crossing of section 2, which holds the fb shift monitor and the
restart's band_slow change. They are taken on the routed netlist with OpenRCX parasitics.
Power is that of each corner, with every input toggling at 0.1 of its clock rate and 50% duty,
and clk_ctrl at 125 MHz and fb at its constrained 286 MHz. The last column gives the first
run, on branch flow at commit d80aafc, before the monitor and with clock groups in place of
the bound.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - first run, slow / fast
   * - Worst setup slack
     - 0.598 ns
     - 2.430 ns
     - 0.816 / 2.426 ns
   * - Worst hold slack
     - 0.163 ns
     - 0.115 ns
     - 0.157 / 0.113 ns
   * - Total power
     - 4.89 mW
     - 7.49 mW
     - 4.61 / 7.07 mW
   * - Violations after detailed routing
     - 0
     -
     - 0
   * - Core area
     - 65,159 um²
     -
     - 59,570 um²
   * - Standard cells
     - 2,075
     -
     - 1,965
   * - Processor minutes
     - 5.7
     -
     - 5.5

The worst setup path at slow runs from a falling-edge synchroniser of fll_active to the band
register in half a clk_ctrl period. The crossing's worst path, from an fb counter bit to its
first synchroniser stage, meets its 3.0 ns bound with 2.45 ns to spare at slow.

A hand run of ``make flow`` on branch lock-time at commit ea5f1db, which adds the div_reset
output and its alignment counter, gave 0.430 ns of setup slack at slow and 2.401 ns at fast,
0.181 and 0.109 ns of hold slack, no violation after detailed routing, 68,481 um² of core
area, 2,217 cells and 8.1 processor minutes.

5. Limits
=========

The port delays do not follow the clock tree's latency, so they are not a budget for the analog
top or the APB master. Layout checks (DRC, LVS, antenna beyond the flow's own repair) are not
part of this flow.
