==============================
treslide design review results
==============================

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. The table below keeps each fault that they could show, its
severity, the fix that is now in the design, and the test or run that covers it. Rows S1 and S2
come from a second reading of the plan and the specification. Rows C1 to C5 come from a review of
the first cut, which ran the race bench at tt and ss, the column bench at tt with its waveforms and
six patterns of its own at the five corners. Rows P1, P2, P4 and P5 come from a review of the plan
for the remaining work (the corners, the drawn column, the model, the logic flow and the
datasheet). Rows D1 to D14 come from the review of the first release, and rows F1 to F5 from the
review of the plan for the second. Rows R1 to P5 name "the sign-off run", the first release's
``.ci/run`` of commit 245608f (2026-12-25); where the design has changed since, the row says so.
Rows D and F name "the second release's run", the ``.ci/run`` of commit 63b8b40 described in
README.md, section 2. Only the rows from the review of the first release that the second release's
first step repairs are listed (D1, D2, D5 to D9, D13, D14); the others follow with the steps that
repair them.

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
     - model bench (``model/bench.py``), row ``model_agreement``: the model's detector trip at
       count 5 against an extracted column's, 1.3 to 4.0% at the five corners in the sign-off run.
   * - R3
     - No bench runs the real calibration on columns that need trimming, so a wrong SAR passes
       every corner row.
     - high
     - The trim bench calibrates through treslide_ctrl on 16 fixed mismatch seeds. A set trim bit
       adds current.
     - trim bench (``trim_error_after``) and the logic bench, which calibrates a behavioural column
       model with known offsets. The planted logic fault ``logic_tie_valid`` is caught by
       ``logic_bench`` in the sign-off run.
   * - R4
     - At power-up vbp is lifted with vdda and only 20 nA pulls it down, so the first SAR races
       run on dead units and the reference never fires.
     - high
     - Boost pull-down on vbp, a ready test (winref in two successive periods, cal_fail after 30)
       and a race without winref repeated. cal_fail now comes from one watchdog at 40 periods
       (row D6).
     - race bench from 0 V: calibration done in 6.67 periods at the five corners in the sign-off
       run. Its printed ``bias_ready_us`` is the last of its samples (71 us) at every corner,
       because vbp at the race starts moves with the trim codes, so it is no settling time. The
       bias bench gives 32.9 to 38.9 us at the nine crossings (doc/crossings.md). The ready test,
       its repeat and cal_fail are checked by the Verilator logic bench (tests/logic, row
       ``logic_bench``).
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
     - Four latch-based gates of the kit (sg13g2_lgcp_1) now stop every register but the period
       counter in normal operation. flow bench, stretch row ``logic_current``: 1.009 uA
       from the routed netlist at typical, and the goal on the analog and logic currents together,
       1.977 uA against 2 uA, in the sign-off run. At 500 kHz see row F3.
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
     - model bench prints ``vbp_excursion_mv`` from its ramp run (5.8 to 6.7 mV at the five
       corners, model bench of 245608f), and the column and race benches print ``vbp_rise_mv``.
   * - R9
     - The summing line is internal to the column, so the drawn line adds load that the
       schematic reference lacks.
     - medium
     - The summing line is a column port, loaded in ip/treslide_wires.spice, equally on the
       reference.
     - The drawn column carries its extracted line (27.5 fF against the 25 fF estimate), and the
       reference keeps the estimate. Column bench on the extracted column: trim code 9 at tt, and
       the race bench's eight codes 10 at tt, ss, sf and fs and 11 at ff in the sign-off run.
   * - R10
     - The CPU budget exceeds CI's aim.
     - medium
     - Budgets per bench, faults aimed at short benches.
     - Whole sign-off with wall and CPU time in README.md, 69.3 minutes in the sign-off run.
       The per-run budgets of the plan are missed (doc/failures/cpu_budget.md).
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
     - ``signoff/treslide_column.toml`` (kind analog): DRC, LVS and extraction of the column drawn
       by ``layout/treslide_column.tcl``, and ``column_rank_6_7`` on the extracted column against
       the schematic reference at the five corners, met in the sign-off run. Its layout fault
       ``column_layout_tie`` is caught by DRC.
   * - C1
     - The sign-off took 82 to 87 minutes of CI's 120. The 16 trim seeds and the 5 race corners
       take three rounds of the eight cores, and a race run at tt spent 1,305 CPU-s, 86% of it
       evaluating devices.
     - high
     - Every lever measured alone (doc/failures/cpu_budget.md). The benches no longer idle after
       calibration, the column benches write only the rows that change, the configurations run side
       by side, and the options are Gear at reltol 5e-4 with trtol 1, which moved no detector trip
       by more than 1.6 ns at the five corners. The trapezoidal rule, looser tolerances, a digital
       clock and kit inverters at the logic's pins each stopped with "Timestep too small" in some
       corner or seed.
     - README.md CPU table. A trim seed took 1,298 to 1,420 CPU-s at tt and the whole run
       69.3 minutes in the sign-off run, so both gates, 1,000 CPU-s a seed and 60 minutes for the
       run, are missed. The 75 and 80 minutes of the drawn column and the release are met.
   * - C2
     - In the column bench at tt vbp rises 11 mV in a race (a quarter of the unit current) and
       returns by the next race, so every crossing moves with the pattern.
     - medium
     - Cause: each active unit source couples its drain swing into vbp once its summing line
       charges to vdda after the trip. The column fixture carried 40% of the IP's gate load on
       vbp and doubled the kick, and now carries the absent columns' gate area. The IP keeps its
       excursion, which is common to every column (doc/failures/vbp_kick.md).
     - column bench ``vbp_rise_mv`` at every corner, 5.95 to 7.08 mV, and race bench
       ``vbp_rise_mv`` for the whole IP, 1.18 to 1.70 mV, in the sign-off run. The model holds the
       excursion from its own ramp run (``vbp_excursion_mv``).
   * - C3
     - After calibration the threshold error has the same sign, about +0.1 count, in almost every
       column of the 16 seeds.
     - low
     - None. The SAR keeps the highest code at which a column still loses to the reference, so
       every column ends 0 to 1 LSB weaker than the reference. Centring it would take a
       1/16-unit source in the reference during calibration (doc/failures/trim_offset.md).
     - trim bench prints every column's error after trim. In the 16 seeds of the sign-off run
       (extracted column) the mean was +0.076 count and 127 of 128 columns were positive.
   * - C4
     - No bench ran one active cell against an empty array. At fs 1.32 V 70 C a column at count
       one did not trip within the 7 us race and read as none.
     - high
     - Precharge of two clock cycles and a race of eight, in the same 10 us period
       (doc/failures/count_one_late.md).
     - column bench, last race, project row ``one_against_none``: met at the five corners in the
       sign-off run, the extracted column 0 tripping 5.57 to 6.28 us into the 8 us race.
       ``make crossings`` at nine crossings, latest 6.82 us at ss 1.32 V 70 C (doc/crossings.md).
       The case is now raced in the whole IP by the race bench (row D2).
   * - C5
     - Six patterns of the review's own ran right at the five corners. winner[2:0] keeps its last
       value while valid is low, and the exact tie reads valid low with none low.
     - low
     - No repair. The datasheet must say that winner is read only with valid.
     - doc/datasheet.md, pin table and section 6. The count-one case is C4.
   * - P1
     - A 60-minute sign-off is out of reach with the measured levers alone: one looser option and
       a digital clock bring a trim seed to about 1,170 s and three rounds of the cores to 59
       minutes, before the drawn column and the faults.
     - high
     - The untried levers were measured too (row C1), with two gates: a trim seed at 1,000 CPU-s
       or less at tt, and the whole ``.ci/run`` at 60 minutes of wall time or less.
     - README.md CPU table and doc/failures/cpu_budget.md, eight recorded attempts. In the sign-off
       run a trim seed took 1,298 to 1,420 CPU-s and the whole run 69.3 minutes, within the
       80 minutes that the release allows.
   * - P2
     - The layout key voids every whole-circuit probe of an inner column net, because the extracted
       column is flat. Every trip measure of the trim bench would fail, and ``trim_error_after``
       with it.
     - high
     - The detector output is a column port (``det``), and the benches probe only ports.
     - trim bench on two seeds and the race bench at tt on the extracted column before the whole
       run (2026-12-25, every figure measured, ``error_after_max`` 0.134 on seed 1), then the
       sign-off run, all 16 seeds.
   * - P4
     - A rule script of the project's own for LU.b and the wide-metal spacings would judge again
       what the kit's DRC deck already judges.
     - medium
     - No rule script of the project's own. The layout fault types the column's substrate tap row
       with n-well tap layers, so that no substrate tie is left and LU.b breaks, and the run shows
       that the rule is measured on this layout.
     - fault ``column_layout_tie`` (tests/cases/column_layout_tie.patch), caught by DRC in the
       sign-off run.
   * - P5
     - A goal sees only figures of the run, which for a bench are ``spec.ROW``, so a goal on
       ``race.idd_avg_ua`` plus the logic's current cannot be computed.
     - medium
     - The logic's current is the stretch row ``logic_current`` (``flow.supply_current_ua``), and
       the goal ``ip_supply_current_ua`` adds ``spec.supply_current`` and ``spec.logic_current``.
     - the goal in the sign-off run: 1.977 uA against at most 2 uA.
   * - D1
     - ``winner_delay_slow`` printed the rise of the winning latch (2.87 us at ss), while winner
       and valid load only at the period's last edge, 8 us after the race start, so the margin
       against the 10 us row was about 2 us, not 7.
     - medium
     - The figure is the moment the logic's pins read valid high with the expected winner. The
       one-cell decision before the pattern leaves valid high with winner 3, so the figure is the
       rise of valid together with the change of the winner bits. The latch's own rise is printed
       as ``latch_delay_us``. Early read-out is dropped (row F1).
     - race bench, row ``winner_delay_slow`` in the second release's run: 7.99 us at ss and at every
       corner, with the winning latch set 2.71 to 2.98 us into the race (``latch_delay_us``).
   * - D2
     - ``one_against_none`` raced a count-one column against the reference alone, because the
       column fixture's seven stand-in columns carry five units each and never fire. No whole-IP
       bench raced one active cell against seven calibrated empty columns.
     - high
     - One wordline pulse in the race bench rewrites row 0 with a single one in column 3, and the
       next period drives row 0 alone, with the reference empty and its half unit on. The column
       bench no longer carries the case, and the models configuration no longer runs the column
       bench at all (counts 6 and 7 are judged in ``signoff/treslide_column.toml``).
     - race bench, project row ``one_against_none`` at the five corners, met in the second release's
       run: column 3 trips 5.86 to 6.71 us into the race, 0.75 to 0.81 us before the reference, and
       the logic reads valid with winner 3 and fault low.
   * - D5
     - The Icarus reset test on the RTL reported no unknown output with the reset of
       ``start_pending`` removed, because RTL if statements take an unknown condition as false.
     - high
     - tests/logic/run.sh maps treslide_ctrl with Yosys to the kit's cells and runs the same reset
       test on that netlist with the kit's cell models. ``reset_unknown_outputs`` is the sum of
       both runs, and a clean gate-level run must repeat the RTL's outputs sample by sample.
     - row ``logic_reset`` in the second release's run: 0 unknown outputs in 2,071 samples on the
       RTL and 2,071 on the gates, with the same outputs sample by sample. The planted fault
       ``logic_reset_missing`` leaves out
       ``start_pending``'s reset: 0 unknown outputs on the RTL, 53 on the gates (tests/logic/run.sh
       on a patched copy, 2026-12-25), and the second release's run catches it.
   * - D6
     - The search's watchdog was tested with ``==`` and could wrap, so a reference that fired in
       race 30 and then stopped gave cal_fail after 64 periods. Two 30-period watchdogs allowed
       about 58 periods against the 40 of the specification.
     - medium
     - One saturating watchdog (6 bits) counts every calibration period from the start, ready test
       and search alike, and ends the calibration with cal_fail at the 40th.
     - Verilator logic bench: the reference fires in the ready test and in search race 30 only,
       and cal_fail rises 40 periods after the start with cal_done low; the case with the
       reference never firing ends at 40 periods as well. Row ``logic_bench``: 127 checks, 0 failed,
       in the second release's run.
   * - D7
     - A race in which nothing tripped read as none, the same as an empty input, and a column
       that always or never fired calibrated quietly to 0000 or 1111.
     - medium
     - none is raised only when the reference fired and no column did. A new output, fault, is
       high after a normal race in which nothing fired and while any code is 0000 or 1111 after
       calibration.
     - Verilator logic bench cases: the reference alone (none), nothing fired (fault), a column
       stuck on and one stuck off (fault with cal_done), a tie (valid and none low). The race
       bench requires fault low in its decisions and ``idle_none`` (every row off) reads none at
       the five corners in the second release's run. The reference trips first at every corner; the
       first empty column trips 0.21 us (ff) to 0.68 us (ss) after it, and at fs none trips within
       the race.
       Outside the sign-off, at the crossing ss 1.32 V 70 C, the reference did not trip within the
       idle race and the logic raised fault, as designed for a race in which nothing fired, instead
       of none (doc/crossings.md, doc/failures/reference_late_hot.md); not repaired in this step.
   * - D8
     - The model's tests used pytest.approx with its default absolute tolerance of 1e-12, which
       swallows charges of 1e-16 C, so a doubled noise charge, noise counted once, or one column's
       sigma in place of the difference's left every test passing.
     - high
     - Every comparison takes abs=0 or a relative error. Known answers worked out by hand in the
       test hold the noise, the trip time, the error rate and the two decision rates.
     - tests/test_model.py in ``make test``. Each of the three slips, and four more (one sink's
       sigma for the ratio's, one line's noise, the coupling's sign, the off-row leakage), was
       made in a scratch copy of the model and failed a test (2026-12-25).
   * - D9
     - The model's ramp was a line fitted over its first 3 us, 3.8 mV above the simulated ramp at
       the count-5 trip. With the simulated ramp the count-5 agreement read -4.4% at tt, so the
       line hid a second error.
     - medium
     - The ramp is the simulated table. The second error was the sink's own channel charge: in the
       race the sink is in triode or moderate inversion, its drain capacitance (up to 71 fF at tt)
       exceeds the line's, and the falling ramp draws charge out through its drain. A grid of the
       sink's current and capacitances (model/decks/sink.sp) now charges the line. The ramp deck
       carries the drawn column's race-start kick, and the leakage follows the line voltage and
       each off row.
     - model bench, rows ``model_agreement`` (count 5) and ``model_agreement_one`` (count 1)
       in the second release's run: the model against the extracted column -1.78 to +1.19% at count
       5 and -0.95 to +1.50% at count 1 at the five corners, against 5%.
   * - D13
     - The documents left out the 30-minute CI aim, read the stretch supply row as met on the
       analog current alone, said that the ready test shows the bias is up, gave failure-note
       figures without their run, gave the ibias source as 2 pF against the benches' 1 pF, and
       gave the model's count spacing above every trim seed's without a word.
     - medium
     - README.md section 2 gives the aim beside the measured wall time, and the IP's total
       current beside the analog one against 1 uA. The ready test is described as showing that
       the reference fires, with the bias bench's settling time. Each failure note names the run
       of its figures or says that it is not recorded. The datasheet gives 10 kOhm and 1 pF. The
       count spacing is discussed in the datasheet, section 7. README section 5 and the
       datasheet's section 9 say that the specification's own script for LU.b and the wide-metal
       spacings is not written, and why (row P4).
     - README.md and doc/datasheet.md with the second release's run's figures.
   * - D14
     - A sign-off cost 8.5 CPU-hours, 64 to 71 minutes on eight cores.
     - medium
     - Half the clock edges (500 kHz), the duplicate column runs of the models configuration
       dropped, the column and rank benches end after their second ranking race, and the new
       cases take one wordline pulse in the race bench. Stopping the units after a decision is
       not done (row F3). The two-core case stays open.
     - README.md CPU table and wall time of the second release's run: 56.8 minutes and 6.6 CPU-hours
       of ngspice in its benches, against 64.0 to 71.2 minutes and 8.5 CPU-hours in the first
       release's runs. A race run and two trim seeds timed before and after at tt: race 997 and
       1,009 CPU-s (two periods added), trim seeds 1,223 and 1,212 CPU-s before, 1,188 and 1,156
       after.
       The 60-minute gate of row P1 was met by 3.2 minutes in that run, and of three earlier
       clean-clone runs of the same benches it was met by one (59.4 minutes) and missed by two
       (64.0 and 62.0 minutes), and a later clean-clone run of the documents' commit 5380086
       missed it (64.3 minutes, same figures); the 1,000 CPU-s gate for a trim seed is missed by 14 of the 16
       seeds (988 to 1,162 CPU-s; doc/failures/cpu_budget.md, section 6).
   * - F1
     - Reading the latches at each race edge would catch a single active cell, which latches 5.6
       to 6.3 us into the race, inside the read-out flops' setup window at the 6 us edge.
     - high
     - The latches are read once, at the period's last edge, as before.
     - RTL (``treslide_ctrl``), checked by the logic bench's read-out timing checks, and the race
       bench's ``winner_delay_us`` at 8.0 us.
   * - F3
     - The budget of the second release was optimistic: the logic's leakage does not halve with
       the clock, and steering the unit current would keep every unit on.
     - medium
     - No steering, no early read-out. The logic's current is taken from the routed netlist at
       500 kHz.
     - flow bench, row ``logic_current`` in the second release's run: 0.604 uA at typical (0.073 uA
       of it leakage) and 0.735 uA at the fast library corner, so the IP draws 1.576 uA at tt with
       its 0.972 uA analog current.
   * - F5
     - Added periods of a full write each would cost more than the clock change saves.
     - medium
     - The idle case reads the race bench's first normal period, and the one-cell case costs one
       wordline pulse and one period.
     - a race run and two trim seeds at tt timed before and after, six runs side by side on the
       eight cores with one more run on the machine for most of that time (README.md, section 2):
       the race bench 997 and 1,009 CPU-s with its two added periods, the trim seeds 1,223 and
       1,212 CPU-s before and 1,188 and 1,156 after.
