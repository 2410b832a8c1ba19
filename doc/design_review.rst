==============================
treslide design review results
==============================

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. The table below keeps each fault that they could show, its
severity, the fix that is now in the design, and the test or run that covers it. Rows S1 and S2
come from a second reading of the plan and the specification. Where a test is not built yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At count 10 the summing line is still above the trip when rst falls, because only about
       1 nA of sink excess pulls it down in precharge. Counts 9 and 10 latch at once.
     - high
     - An nFET from each summing line to vssa on pre, in every column and the reference.
     - race bench prints every summing line at the fall of rst (``sum_at_rst_max_mv``). The rank
       bench (9 against 10) runs at ss only, so it is not run at tt yet.
   * - R2
     - The crossing-time model leaves out the charging of the summing line after the crossing,
       so it reads 35 to 40% early against a 5% row.
     - high
     - The model's crossing is the detector trip, with C_sum, V_trip and tau from block runs.
     - Not built yet: the model and its bench (pending ``model``).
   * - R3
     - No bench runs the real calibration on columns that need trimming, so a wrong SAR passes
       every corner row.
     - high
     - The trim bench calibrates through treslide_ctrl on 16 fixed mismatch seeds. A set trim bit
       adds current.
     - trim bench (``trim_error_after``). The planted logic fault is not built yet
       (pending ``fault_logic``).
   * - R4
     - At power-up vbp is lifted with vdda and only 20 nA pulls it down, so the first SAR races
       run on dead units and the reference never fires.
     - high
     - Boost pull-down on vbp, a ready test (winref in two successive periods, cal_fail after 30)
       and a race without winref repeated.
     - race bench from 0 V prints ``bias_ready_us``. The ready test, the repeat and cal_fail are
       checked by the logic smoke test (tests/ctrl). The Verilator logic bench is not built yet.
   * - R5
     - The reference never drives the inhibit in normal mode, so in the column bench both latches
       set.
     - high
     - The reference drives the inhibit in both modes. cal stops only the eight columns.
     - column bench, both directions, exactly one of win0 and winref (``rank_ok``).
   * - R6
     - The logic's clock power alone reaches the supply limit.
     - high
     - Only the period counter is clocked every cycle in normal operation. Every other register
       loads under an enable at most once a period, ready for clock gating.
     - Not built yet: the flow and its power report (pending ``flow``). ``idd_avg_ua`` holds the
       analog supply alone.
   * - R7
     - Column benches load the ramp with two sinks instead of nine, so the slope is 18% high.
     - high
     - A bench with fewer than nine columns loads the ramp with the missing sinks, each fed by
       five units.
     - column bench prints ``slope_mv_us``, the ramp bench prints ``slope_mv_us``.
   * - R8
     - Switching the replica feed kicks vbp at every race start and delays the crossings.
     - medium
     - The replica is fed for the whole period and the discharge is steered, never switched.
     - Not built yet: the model bench's vbp excursion (pending ``model``).
   * - R9
     - The summing line is internal to the column, so the drawn line adds load that the
       schematic reference lacks.
     - medium
     - The summing line is a column port, loaded in ip/treslide_wires.spice, equally on the
       reference.
     - column bench prints the column's trim code. The drawn column and its code row are not
       built yet (pending ``column_layout``).
   * - R10
     - The CPU budget exceeds CI's aim.
     - medium
     - Budgets per bench, faults aimed at short benches.
     - Full sign-off with wall and CPU time in README.md. The per-run budgets are missed by a
       factor of 2 to 8 (doc/failures/cpu_budget.md); still open.
   * - R11
     - The ramp discharge ignores the sink gates, so the slope is low and low counts trip after
       the race.
     - low
     - The discharge is sized on the loaded ramp node.
     - ramp bench, project row ``ramp_slope`` (19 to 21 mV/us at tt).
   * - S1
     - With no active cell, a column trimmed above mid-code (a sink 2.4% strong settles at code 9)
       still sources more than the reference's single unit, beats it, and is reported as a valid
       winner instead of none.
     - high
     - The reference carries an extra half unit on its own enable (``half``), on in normal
       operation and off in calibration and whenever the test input ``rank`` is high. An empty
       column then needs code 12 or more to beat it.
     - trim bench: after calibration on each of the 16 mismatch seeds, a race with every row
       off and ``half`` on prints ``empty_none`` (no column won and the logic reports none),
       ``empty_ref_tripped`` and ``empty_columns_tripped``; project row ``empty_pattern``. The
       reference trips only near the end of the race (doc/failures/empty_race_reference.md), so
       the logic reports none whenever no column fired.
   * - S2
     - The column row can be met by the schematic column, and nothing holds the drawn column to
       DRC, LVS or its extracted ranking.
     - high
     - A configuration of kind analog for treslide_column with DRC, LVS, its layout fault and the
       column bench on the extracted netlist, failing without it.
     - Not built yet: ``column_rank_6_7`` is met on the schematic only, and the pending rows
       ``column_layout`` and ``column_analog`` stand until the column is drawn.
