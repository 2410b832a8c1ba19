==============================
treslide design review results
==============================

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. The table below keeps each fault that they could show, its
severity, the fix that is now in the design, and the test or run that covers it. Rows S1 and S2
come from a second reading of the plan and the specification. Rows C1 to C5 come from a review of
the first cut, which ran the race bench at tt and ss, the column bench at tt with its waveforms and
six patterns of its own at the five corners. Row P1 comes from a review of the plan for the
remaining work. Where a test is not built yet, the row says so and the item stands in
``signoff/pending``.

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
   * - C1
     - The sign-off took 82 to 87 minutes of CI's 120. The 16 trim seeds and the 5 race corners
       take three rounds of the eight cores, and a race run at tt spent 1,305 CPU-s, 86% of it
       evaluating devices.
     - high
     - Every lever measured alone (doc/failures/cpu_budget.md). The benches no longer idle after
       calibration, and reltol is 3e-4, which moved no trip by more than 2.4 ns at the five
       corners. trtol, the other tolerances, the analog clock and the kit buffers at the logic's
       pins stay as they were, because every other lever stopped with "Timestep too small" at a
       clock edge in some corner or seed.
     - README.md CPU table. Both gates are missed: a trim seed takes more than 1,000 CPU-s at tt,
       and the whole run more than 60 minutes (doc/failures/cpu_budget.md). Still open.
   * - C2
     - In the column bench at tt vbp rises 11 mV in a race (a quarter of the unit current) and
       returns by the next race, so every crossing moves with the pattern.
     - medium
     - Cause: each active unit source couples its drain swing into vbp once its summing line
       charges to vdda after the trip. The column fixture carried 40% of the IP's gate load on
       vbp and doubled the kick, and now carries the absent columns' gate area. The IP keeps its
       excursion, which is common to every column (doc/failures/vbp_kick.md).
     - column bench ``vbp_rise_mv`` at every corner, 5.9 to 7.0 mV in the sign-off run of
       c30fbd4; race bench ``vbp_rise_mv`` for the whole IP, 0.7 to 1.4 mV in the same run.
   * - C3
     - After calibration the threshold error has the same sign, about +0.1 count, in almost every
       column of the 16 seeds.
     - low
     - None. The SAR keeps the highest code at which a column still loses to the reference, so
       every column ends 0 to 1 LSB weaker than the reference. Centring it would take a
       1/16-unit source in the reference during calibration (doc/failures/trim_offset.md).
     - trim bench prints every column's error after trim. In the 13 completed seeds of the
       sign-off run of 4abda94 the mean was +0.064 count and 102 of 104 columns were positive.
   * - C4
     - No bench ran one active cell against an empty array. At fs 1.32 V 70 C a column at count
       one did not trip within the 7 us race and read as none.
     - high
     - Precharge of two clock cycles and a race of eight, in the same 10 us period
       (doc/failures/count_one_late.md).
     - column bench, last race, project row ``one_against_none``: met at the five corners in the
       sign-off run of c30fbd4, column 0 tripping 5.65 to 6.54 us into the 8 us race.
       ``make crossings`` at nine crossings, latest 6.95 us (doc/crossings.md).
   * - C5
     - Six patterns of the review's own ran right at the five corners. winner[2:0] keeps its last
       value while valid is low, and the exact tie reads valid low with none low.
     - low
     - No repair. The datasheet must say that winner is read only with valid.
     - Not built yet: the datasheet (pending ``datasheet``). The count-one case is C4.
   * - P1
     - A 60-minute sign-off is out of reach with the measured levers alone: one looser option and
       a digital clock bring a trim seed to about 1,170 s and three rounds of the cores to 59
       minutes, before the drawn column and the faults.
     - high
     - The untried levers were measured too (row C1), with two gates: a trim seed at 1,000 CPU-s
       or less at tt, and the whole ``.ci/run`` at 60 minutes of wall time or less.
     - README.md CPU table and doc/failures/cpu_budget.md. Neither gate is met; four looser
       settings stopped in some corner or seed. Still open.
