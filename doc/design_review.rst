==============================
treslide design review results
==============================

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone, and later reviews read the design and the plan again. The table
below keeps each fault that a review could show, its severity, the fix that is in the design or the
work that will repair it, and the test or run that covers it. A row whose fix is not yet in the
design says so ("Open") and names the work of the treslide architecture, section 8, that will
repair it.

Rows R1 to R11 come from the review of the plan. Rows S1 and S2 come from a second reading of the
plan and the specification. Rows C1 to C5 come from a review of the first cut, which ran the race
bench at tt and ss, the column bench at tt with its waveforms and six patterns of its own at the
five corners. Rows P1, P2, P4 and P5 come from a review of the plan for the remaining work (the
corners, the drawn column, the model, the logic flow and the datasheet). Rows D1 to D14 come from
the review of the first release (main at 8f8320a), and rows F1 to F5 from the review of the plan
for the second. Rows E1 to E10 come from the review of main at 62cbb93, which read the circuits,
benches, logic, model and documents, ran DC sweeps of the sink, a transient of one extracted
column, five RTL mutations and a clean-clone ``.ci/run`` of 62cbb93. Rows G1 to G5 come from the
review of the plan that followed it.

Rows R1 to P5 name "the sign-off run", the first release's ``.ci/run`` of commit 245608f
(2026-12-25); where the design has changed since, the row says so. Rows D and F name "the second
release's run", the ``.ci/run`` of commit 63b8b40 described in README.md, section 2. Rows E and G
name "the run of 62cbb93", the review's clean-clone ``.ci/run`` of that commit, which changed only
documents after 63b8b40. "The run of 2127ce2" is the clean-clone ``.ci/run`` of that commit
(2026-12-26, 54.7 minutes), the first that holds the none decision's margin rows, the model's new
rates and the logic's new cases. It left signoff/treslide.toml OPEN, with ``none_margin``,
``none_margin_hot`` and the goal ``none_margin_hot_over_4p5_sigma_us`` on signoff/pending, and
passed signoff/treslide_column.toml. Its race, trim, rank, column and model benches simulate the
drawn column extracted and the other blocks as schematics.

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
     - race bench prints each summing line's reset residual 50 ns before the race starts
       (``sum_residual_max_mv``) and, apart from it, the peak in the 200 ns after rst falls
       (``sum_kick_max_mv``), 0.20 to 0.27 mV and 48.9 to 58.8 mV at the five corners in the run of
       2127ce2 (extracted column, row E4). The rank bench (9 against 10) runs at ss only, so it is
       not run at tt yet.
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
       (rows D6 and E9).
     - race bench from 0 V: calibration done in 6.67 periods at the five corners in the sign-off
       run. The ready test shows that the reference fires, not that the bias has settled. The
       race bench no longer prints a bias figure, because the one it printed (``bias_ready_us``)
       was the last of its vbp samples, not a settling time. The bias bench gives 32.9 to 38.9 us
       from boost to within 1% of the final unit current at the nine crossings
       (doc/crossings.md). The ready test, its repeat and cal_fail are checked by the Verilator
       logic bench (tests/logic, row ``logic_bench``).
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
       ``empty_ref_tripped``, ``empty_columns_tripped`` and the reference's trip
       (``empty_ref_trip_us``); project row ``empty_pattern``. The logic reports none only when
       the reference fired and no column did, and a race in which nothing fired sets fault
       (row D7). The reference trips late in the race, and when hot after it (row E1).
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
     - A 2 us precharge and an 8 us race in the same 10 us period, which at the logic's 500 kHz
       are one clock cycle of precharge and four of race (doc/failures/count_one_late.md).
     - race bench, one-cell race, project row ``one_against_none`` at the five corners (row D2),
       and ``make crossings`` runs the race bench for it (doc/crossings.md, section 3). In the
       sign-off run the column bench held the row, its extracted column 0 tripping 5.57 to
       6.28 us into the 8 us race; the column bench no longer runs the case.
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
       The row reads the read edge at every corner, so the none decision's time is a row of its
       own (row E2).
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
       the logic reads valid with winner 3 and fault low. The race bench has no mismatch. The
       same decisions on fixed mismatch seeds are run by ``make lowend`` (row E5), and rows D3, D4
       and F4 take up the margin that mismatch and leakage erode.
   * - D3
     - The trim adds a fixed current, but the sink ratio r of a column against the reference scales
       with the count, so after calibration a column at count N reads (N + 1) + (r - 1)(N - 5)
       units. With 2.4% for each sink an empty column ties the 1.5-unit reference at r = 0.90 and
       count one at r = 1.125, 3.1 and 3.5 sigma away (the review's estimate, not simulated). The
       model computed the sink sigma but did not use it.
     - high
     - Open for the circuit. The model carries the gain term, \|N - 5\| root 2 sigma(sink), in the
       error rate against margin and in the none and one-against-none rates (rows E7 and E8). The
       column's margins work (treslide architecture, section 8.2) grows the sink to about 2.6 times
       its area at a W/L that keeps the ramp above the discharge's saturation (row G3), and the
       unit source to twice its area (row G1), for a sigma(ln r) of about 1.5%.
     - model bench: sink mismatch sigma (1.38 to 1.69% at the five corners in the second release's
       run and in the run of 2127ce2). In the run of 2127ce2 the model's error rate at a margin of
       0.5 count is 5.7e-6 to 6.1e-3 at count 1 and 6.3e-5 to 6.1e-4 at count 10, and its none and
       one-against-none rates are those of row E8. Trim bench, empty race on 16 seeds
       (``empty_pattern``). ``make lowend`` on the new sizes (row E5).
   * - D4
     - At ff 1.32 V 70 C (kit models, the IP's bias) one off 0.15/0.13 pFET switch leaks 0.333 nA,
       two in series 0.108 nA and an off trim switch 0.333 nA, while one switch at L = 0.5 um leaks
       0.068 nA. With every row off, ten ones in a column and zeros in the reference, the none
       decision's margin falls from ln 1.5 to about ln 1.26.
     - medium
     - Open for the circuit. The column's margins work (treslide architecture, section 8.2) draws
       the cell's and the trims' switches at L = 0.5 um, 0.07 nA a switch in its budget. Steering
       the unit current is not taken (row F3). The race bench's idle race is the finding's pattern
       (every row off, ones in the columns, zeros in the reference), and the model takes the
       leakage of the worst pattern with the reference holding zeros (row E8).
     - race bench, idle race at the five corners: ``idle_none`` (met in the second release's run)
       and ``none_margin`` (row E1). model bench: ``leak_one_switch_na`` (0.35 nA at ff in the
       second release's run and 0.345 nA in the run of 2127ce2) and the none and one-against-none
       rates at ff, 4.0e-3 and 3.9e-2 in the second release's run before row E8 changed the model,
       and 2.6e-2 and 1.2e-4 in the run of 2127ce2. ``make lowend`` at ff 1.32 V 70 C.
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
       and search alike. Each period's race is decided first, and cal_fail is raised only if
       calibration is still running after the 40th period (row E9).
     - Verilator logic bench: the reference fires in the ready test and in search race 30 only,
       and cal_fail rises 40 periods after the start with cal_done low; the case with the
       reference never firing ends at 40 periods as well. Row ``logic_bench``: 127 checks, 0 failed,
       in the second release's run, and 139 checks with the cases of rows E6 and E9, 0 failed, in
       the run of 2127ce2.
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
       the five corners in the run of 2127ce2. The reference trips first at every corner, the
       first empty column trips 0.21 us (ff) to 0.68 us (ss) after it, and at fs none trips within
       the race. At the crossing ss 1.32 V 70 C, which the sign-off now runs for the row
       ``none_margin_hot``, the reference did not trip within the idle race and the logic raised
       fault, as designed for a race in which nothing fired, instead of none (doc/crossings.md,
       doc/failures/reference_late_hot.md). Row E1 holds that case.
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
   * - D10
     - The drawn column does not tile. Every port sits on the lower edge, the wordline and row-
       input trunks reach neither edge, the rails stop 1 um short of the cell's sides, and the
       reference would need a second trim DAC that the unit row has no slot for.
     - high
     - Open. The core drawing (treslide architecture, section 8.4) makes the column a tile. Rails,
       vbp, ramp, pre, rst, inh, the wordlines and the row inputs cross it edge to edge on Metal4,
       and its own pins sit on one side edge. The reference is the same tile with its half-unit
       stack, so the columns are calibrated against a drawn twin.
     - DRC and LVS of the tile in a configuration of kind analog, LVS of the nine tiles as placed
       against the top-level netlist, and the whole-circuit benches on every drawn leaf extracted.
   * - D11
     - The latch's rstb runs on Metal3 0.24 um from sum over 17.6 um and couples 3.68 fF, the
       largest signal coupling on sum, into the line as the race starts (an estimated 0.1 V against
       a 0.2 V trip at ff, not simulated). The race bench sampled sum at rst's midpoint, before
       rstb moves.
     - medium
     - The race bench reads the kick apart from the residual (row E4). Open for the layout. The
       core drawing (treslide architecture, section 8.4) moves rstb off the track beside the
       summing line.
     - race bench, ``sum_kick_max_mv`` (the peak in the 200 ns after rst falls) and
       ``sum_residual_max_mv`` at the five corners, 48.9 to 58.8 mV and 0.20 to 0.27 mV in the run
       of 2127ce2 (extracted column). The coupling on sum in the extraction of the tile.
   * - D12
     - The planted layout fault types the whole tap row as n-well taps, so any distance rule
       catches it and the 20 um bound of LU.b is never tested. The specification's own rule script
       is not written (row P4), and the documents did not say so.
     - low
     - The skip and its reason stand in README.md, section 5, and in the datasheet, section 9 (row
       D13). Open for the fault. With the core drawing (treslide architecture, section 8.4) the
       planted fault shortens the tap row, so that part of the tile lies beyond LU.b's 20 um.
     - the layout fault, caught by DRC (LU.b) in the tile's configuration.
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
     - README.md and doc/datasheet.md with the second release's run's figures. The documents'
       findings of the review of 62cbb93 are row E10.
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
       seeds (988 to 1,162 CPU-s; doc/failures/cpu_budget.md, section 7).
   * - F1
     - Reading the latches at each race edge would catch a single active cell, which latches 5.6
       to 6.3 us into the race, inside the read-out flops' setup window at the 6 us edge.
     - high
     - The latches are read once, at the period's last edge, as before.
     - RTL (``treslide_ctrl``), checked by the logic bench's read-out timing checks, and the race
       bench's ``winner_delay_us`` at 8.0 us.
   * - F2
     - A reference tile with drv crossing every tile edge to edge would take the columns' drv,
       which is low in calibration. Nothing would then pull the inhibit low in calibration, every
       column would read as fired in every search race, every code would end at 0000, and the
       calibration count would be off by 1.18 count.
     - high
     - Open. In the core drawing (treslide architecture, section 8.4) drv and the half-unit enable
       are per-tile pins on the side edge, because the reference ties its drv to vdda and drives
       the inhibit in calibration, while the columns' drv is the inverse of cal.
     - LVS of the nine tiles as placed against the top-level netlist. Calibration through the drawn
       reference in the race and trim benches (``calibration_periods``, ``trim_error_after``) and
       the logic's code-end fault.
   * - F3
     - The budget of the second release was optimistic: the logic's leakage does not halve with
       the clock, and steering the unit current would keep every unit on.
     - medium
     - No steering, no early read-out. The logic's current is taken from the routed netlist at
       500 kHz.
     - flow bench, row ``logic_current`` in the second release's run: 0.604 uA at typical (0.073 uA
       of it leakage) and 0.735 uA at the fast library corner, so the IP draws 1.576 uA at tt with
       its 0.972 uA analog current.
   * - F4
     - The 4.5 sigma budget of the none decision took the sink gain term alone (sigma(ln r) 2.1%).
       It left out the trim residual (0 to 0.125 unit) and the unit mismatch of the five
       calibration rows (sigma about 0.07 unit), which stays in normal mode. With every term, count
       one is read as none at about 3.8 sigma.
     - medium
     - Open for the circuit. The budget of the column's margins work (treslide architecture,
       section 8.2) holds all four terms (gain, residual, calibration-row units, leakage) for both
       decisions at ss and sf, and the model's none and one-against-none rates carry them (row E8).
       The sizes follow row G1.
     - model bench, none and one-against-none rates with their margins in sigma at the five
       corners. In the run of 2127ce2 (model, present sizes) the none decision sits at 2.24 (ff) to
       4.22 sigma (fs) and one against none at 3.03 (sf) to 3.65 sigma (fs), with the rates of row
       E8. ``make lowend`` on the new sizes (row E5).
   * - F5
     - Added periods of a full write each would cost more than the clock change saves.
     - medium
     - The idle case reads the race bench's first normal period, and the one-cell case costs one
       wordline pulse and one period.
     - a race run and two trim seeds at tt timed before and after, six runs side by side on the
       eight cores with one more run on the machine for most of that time
       (doc/failures/cpu_budget.md, section 6): the race bench 997 and 1,009 CPU-s with its two added periods, the trim seeds 1,223 and
       1,212 CPU-s before and 1,188 and 1,156 after.
   * - E1
     - In the idle race (every row off) the reference, at 1.5 units, tripped 7.20 us into the 8 us
       race at tt, 7.19 at ss, 6.61 at ff, 6.94 at sf and 7.68 at fs in the run of 62cbb93, 0.32 us
       before the read edge at fs. At the crossings it tripped 0.17 us before the read edge at tt
       1.32 V 70 C and 0.24 us at tt 1.08 V 70 C, and at ss 1.32 V 70 C not within the race, so the
       logic read fault on an empty input (doc/crossings.md, section 3). The sink at 120 nA is
       moderately inverted and n U_T grows with temperature while the slope is fixed, so the ramp
       must fall 100 to 115 mV from 12 to 1.5 units, and the line then needs about 2 us to charge
       to the detector's trip. With the reference's and the ramp's mismatch (sigma about 0.17 to
       0.21 us, row G2) an fs die at 70 C reads fault on an empty input at about 2.5 to 3 sigma.
     - high
     - The race bench prints the reference's trip in the idle race (``idle_ref_trip_us``) and its
       margin to the read edge, the fourth rising clock edge after the race start
       (``none_margin_us``, negative for a late trip and absent without one). Project rows
       ``none_margin`` (at least 1.0 us at the five corners) and ``none_margin_hot`` (at least 0.9
       us at ss 1.32 V 70 C) hold it. Open for the circuit. Both rows are unmet and stand in
       signoff/pending until the column's margins work (treslide architecture, section 8.2) brings
       the trip earlier, with the sink grown in area at a W/L that keeps the ramp above the
       discharge's saturation (row G3) and the rest of the time taken from the line charge (trip
       swing, line capacitance).
     - race bench, extracted column, in the run of 2127ce2: ``none_margin`` 0.32 us at fs, 0.80 at
       tt, 0.81 at ss, 1.38 at ff and 1.06 at sf, unmet. ``none_margin_hot`` was not measured,
       because at ss 1.32 V 70 C the reference did not trip within the idle race and the logic read
       fault, so the goal ``none_margin_hot_over_4p5_sigma_us`` (row G2) has no figure.
       ``make lowend`` for the margin on mismatch seeds (row E5), and the race bench at every
       crossing (row E3).
   * - E2
     - ``winner_delay_us`` reads 7.989 to 7.991 us at every corner, the read edge plus clock-to-
       output, and would read the same with the winning latch set at 2.8 us or at 7.99 us. The
       slowest decision, none, had no time row.
     - medium
     - ``winner_delay_slow`` stays as the specification words it. The race bench prints the winning
       latch's rise (``latch_delay_us``) beside it, and the none decision's time and margin
       (``idle_ref_trip_us``, ``none_margin_us``) have rows of their own (row E1).
     - race bench at the five corners. In the run of 2127ce2 (extracted column) the winning latch
       set 2.71 to 2.98 us into the race (``latch_delay_us``). tests/test_measure.py holds the
       winner delay to the logic's pins and the none margin to the read edge with known answers.
   * - E3
     - With its largest step at 120 ns the race bench still stops with "Timestep too small" at ss
       1.08 V 0 C with bcs passives (83.9 us, node ibias_s) and at tt 1.32 V 0 C (103.7 us), where
       empty lines creep up on trim current and leakage alone and eight detectors pass their high-
       gain region together. The 120 ns step passes at the corners by coincidence. ibias_s carries
       an ideal source, 10 GOhm and 10 kOhm and no capacitance, and every detector's starved load
       hangs on vbp.
     - medium
     - Open. The race bench's reach of every crossing (treslide architecture, section 8.5) traces
       the stop to its node at the failing crossing and removes it in the circuit or the fixture
       (the source node's real capacitance, a detector load bias apart from the units' vbp), and
       then chooses the step on that evidence (doc/failures/idle_race_timestep.md).
     - ``make crossings``: the race bench at all nine crossings with ``idle_none`` and
       ``one_against_none``. ``none_margin_hot`` at ss 1.32 V 70 C in the sign-off.
   * - E4
     - ``sum_at_rst_max_mv`` read each line at rst's 50% crossing, where rstb rises and couples
       3.68 fF into the line. One extracted column at tt read -2.1 mV at the crossing, +41.6 mV 0.8
       ns later and +0.15 mV 50 ns before it, so the 39.4 mV at fs was where the timepoint landed,
       not a reset residual.
     - low
     - The race bench reads each line's residual 50 ns before the race starts
       (``sumN_residual_mv``, the highest as ``sum_residual_max_mv``) and the kick as the peak in
       the 200 ns after rst falls (``sum_kick_max_mv``). ``sum_at_rst_max_mv`` is gone.
     - race bench at the five corners. In the run of 2127ce2 (extracted column)
       ``sum_residual_max_mv`` read 0.20 to 0.27 mV and ``sum_kick_max_mv`` 48.9 to 58.8 mV.
       tests/test_measure.py reads them apart against a known answer.
   * - E5
     - ``idle_none`` and ``one_against_none`` pass on identical devices, and the only mismatch run,
       the trim bench's 16 seeds, is at tt. At ff the idle separation is 0.21 us, and at fs the
       reference's margin 0.32 us.
     - medium
     - ``make lowend`` (mk/lowend.toml, bench/lowend.py) runs the race bench's idle and one-cell
       decisions on four fixed mismatch seeds at tt, fs 1.32 V 70 C and ff 1.32 V 70 C, outside CI,
       and prints each decision, the reference's margin to the read edge and the one-cell column's
       lead. The trim bench's 16 seeds give the sigma of the reference's trip in their empty race
       (``empty_ref_trip_sigma``).
     - ``make lowend`` on two seeds at fs (the fewest that ``signoff sim`` runs) on the benches of
       2127ce2 (extracted column, doc/lowend.md): both decisions right on both seeds, with
       ``none_margin_us`` 0.443 and 0.627 us. The full run waits for the column's new sizes.
       ``empty_ref_trip_sigma`` 0.221 us in the run of 2127ce2 (trim bench, extracted column).
   * - E6
     - No race of the logic bench latched a column and the reference together (win =
       9'b1_0000_0100), the error event of one against none. The mutations ``valid <= single``,
       ``none <= ref_fired``, ``if (single) winner <= fired_index`` and an edge-free ``start_seen``
       each passed all 127 checks and both reset tests, and no case held cal_start high through a
       cal_fail.
     - high
     - The logic bench races a column with the reference, the reference with two columns and a
       column alone, holds cal_start high through a cal_fail (one calibration, and a new one needs
       a new rising edge), and runs the search races of row E9, 139 checks in all. Each of the four
       mutations passes the 127 checks of the old bench and fails the new one
       (doc/failures/logic_bench_marginal_races.md). The datasheet, section 2, says what valid,
       none and fault all low mean.
     - ``logic_bench`` (139 checks) and the planted faults ``logic_tie_valid`` and
       ``logic_reset_missing``. In the run of 2127ce2 the bench failed 0 of 139 checks and both
       faults were caught.
   * - E7
     - ``error_rate`` raced two columns at count 5, where the sink gain cancels. Between two
       columns at count N the gain term is \|N - 5\| root 2 sigma(sink), and at a margin of 0.5
       count the rate is 2.1e-8 at count 5, 3.8e-5 at count 1 or 9 and 2.3e-4 at count 10 (the
       review's sums on the model's tt log). The off-row leakage of the pattern was missing.
     - high
     - The model's error rate against margin takes the count as a parameter, with the gain term and
       the worst pattern's off-row leakage, (10 - N)(leak_one - leak_two) in the runner-up's
       favour. The model bench prints the rate at a margin of 0.5 count at counts 1, 5 and 10, and
       a deck at count 6 compares the model's count spacing near count 5 with the drawn column's.
     - tests/test_model.py in ``make test``, with a known answer at count 10 from the sink mismatch
       alone and known answers at counts 1 and 5. model bench ``error_rate_count1_m0p50``,
       ``error_rate_count5_m0p50`` and ``error_rate_count10_m0p50`` at the five corners, and
       ``column_spacing_us`` beside ``count_spacing_us``. In the run of 2127ce2 (model) the rate at
       a margin of 0.5 count is 5.7e-6 to 6.1e-3 at count 1, 1.6e-9 to 3.7e-6 at count 5 and 6.3e-5
       to 6.1e-4 at count 10 over the five corners. The drawn column alone (extracted) spaces counts
       5 and 6 by 0.464 to 0.567 us, and the model agrees within 2.6%. The trim bench's average
       spacing in that run, 0.43 us, therefore comes from the whole IP's shared ramp and vbp with
       eight columns racing, not from the model's equations. It is not traced to a term.
   * - E8
     - The none rate was the chance that one empty column beats the reference, while any of eight
       can, with the reference's terms shared (1.5e-4 against 1.9e-5 at tt for a reference
       correlation of 0.5). For one against none the model took ten reference cells holding ones,
       but in normal mode the reference holds zeros, so the shift is -leak_one and the worst margin
       at ff is 0.34 unit (1.2e-4), not 0.13 unit (3.9e-2). Both tests typed in the same formulas.
     - medium
     - The none rate is the chance that any of the eight empty columns beats the reference, with
       the reference's own terms (its sink, its five calibration units, its noise) shared. One
       against none takes its leakage from the weight pattern with the reference holding zeros.
     - tests/test_model.py: the leakage sums from the weight pattern, and the eight-column rate
       against 1 - (1 - p)^8 with mismatch in the columns alone. model bench none and one-against-
       none rates at the five corners. In the run of 2127ce2 (model) the none rate is 1.5e-4 at tt,
       against 1.9e-5 for one column alone, and 2.0e-5 (fs) to 2.6e-2 (ff) over the five corners.
       One against none is 2.7e-5 (fs) to 3.4e-4 (sf), and 1.2e-4 at ff against 3.9e-2 in the
       second release's run.
   * - E9
     - With the reference firing in ready races 1 and 2 and search races 37 to 40, the search was
       decided by race 40, yet the watchdog's branch came first and set cal_fail with mid-codes.
       The datasheet did not say when the watchdog's count starts.
     - low
     - Each calibration period's race is decided first, and the watchdog raises cal_fail only if
       calibration is still running after the 40th period. The count starts at the period start at
       which cal rises, 2 to 7 clock cycles (4 to 14 us) after cal_start rises, so cal_fail follows
       that rise by 404 to 414 us (datasheet, section 5).
     - logic bench: the reference in races 1, 2 and 37 to 40 gives cal_done after 40 periods with
       every code as trimmed, and in races 1, 2 and 38 to 41 cal_fail after 40 periods with mid-
       codes (``logic_bench``, 0 failures of 139 checks in the run of 2127ce2).
   * - E10
     - The README called the one-cell race the slowest decision, and the datasheet had no figure
       for the none decision's time. This table left out D3, D4, D10, D11, D12, F2 and F4, while
       the README and the datasheet cited D4. ``bias_ready_us`` read 80 us at fs, not 70 at every
       corner. Statements of the first release contradicted the RTL (row S1 and a failure note,
       none whenever no column fired), the 500 kHz period (two precharge cycles) and the
       configuration (row C4, one_against_none in the column bench). The checks that the sign-off
       leaves out on the drawn column were not written down, documents named work rather than
       design, and the results section opened with five run logs.
     - high
     - Each statement is corrected from its source. README.md names the none decision as the
       slowest, and the datasheet gives its time and margin at every corner and at the crossing,
       what valid, none and fault all low mean, and where the watchdog's count starts. This table
       holds every open finding with the work that repairs it. README.md, section 5, and the
       datasheet, section 9, list the checks left out on the drawn column. The race bench prints no
       bias figure (row R4). README.md, section 2, opens with its table of rows and gives the range
       of run times in one sentence, and the run history is in doc/failures/cpu_budget.md, section
       7.
     - README.md and doc/datasheet.md against the run of 2127ce2, whose figures replace those of
       the second release's run.
   * - G1
     - At ss (unit sigma 2.23%) with the sink at 3.9/20 (sigma(ln r) 1.48%) the calibration rows'
       term, sqrt(10) x 2.23% = 0.071 unit, is the largest. Count one against none then sits at
       3.99 sigma with the residual as it is, and centring the residual drops the none decision,
       over eight columns with the reference's terms shared, to 3.8 sigma. The sink alone would
       need about 4.7 times its area, which takes the IP to about 1.98 uA.
     - high
     - Open. The column's margins work (treslide architecture, section 8.2) doubles the unit
       source's area as well, so the term falls to 0.050 unit (none 5.2 and count one 4.75 sigma at
       ss by the review's arithmetic), and budgets both decisions together at ss and sf. The trim
       residual is not centred.
     - model bench, none and one-against-none margins in sigma at ss and sf on the new sizes. On
       the present sizes the run of 2127ce2 gives 3.52 and 3.50 sigma for none and 3.04 and 3.03
       sigma for one against none at ss and sf (model). ``make lowend``.
   * - G2
     - The 0.6 us target for the reference's margin at the hot crossing was 4.5 x 0.13 us, the
       reference's sink and units alone. The discharge mirror (7:10 of 0.3/20 nFETs, about 2.9% of
       slope) and the follower's offset (about 2.4 mV) move every crossing of a die by 0.11 to 0.14
       us and about 0.12 us, so the sigma is 0.17 to 0.21 us and 0.6 us is 2.9 to 3.5 sigma at ss
       1.32 V 70 C.
     - high
     - The hot crossing's limit is 0.9 us (``none_margin_hot``), raised to 4.5 times the sigma of
       the reference's trip over the trim bench's 16 seeds where that is larger. The goal
       ``none_margin_hot_over_4p5_sigma_us``, ``none_margin_hot`` less 4.5 times
       ``empty_ref_trip_sigma``, must be at least 0. The five corners hold at least 1.0 us
       (``none_margin``).
     - ``empty_ref_trip_sigma`` (printed, trim bench at tt) and the goal. In the run of 2127ce2
       (extracted column) the sigma was 0.221 us, so 4.5 sigma is 0.99 us and the hot crossing's
       limit rises from 0.9 to 0.99 us through the goal. The goal had no figure there and cannot be
       met while ``none_margin_hot`` is not (row E1).
   * - G3
     - At fs 70 C with a 3.9/20 sink the ramp is at 24 to 46 mV when the reference trips. A weak-
       inversion discharge needs 3 to 4 U_T whatever its W/L, delivers 56 to 79% of its current
       there, and gives back 0.22 to 0.45 us of the 1 us gained, which leaves 0.96 to 1.18 us
       against a 1.0 us target.
     - medium
     - Open. The column's margins work (treslide architecture, section 8.2) grows the sink in area
       at a W/L that keeps the ramp above the discharge's saturation at the reference's trip at ff
       and fs 70 C, and takes the missing time from the line charge first (trip swing, line
       capacitance). A discharge current that follows n U_T is the last resort, because it moves
       the cold crossings later.
     - ``none_margin`` at ff and fs, read in the whole IP with any sag of the discharge in it, and
       ``none_margin_hot``. The ramp bench on the new sink load.
   * - G4
     - With its feed off a sleeping replica drains toward 0 V (7 nA after 10 us, 74 pA after 1 ms).
       A 2 us precharge lifts a 2.2 pF replica node by at most 0.11 V against a 12-unit level near
       0.21 V, so the race starts about 0.8 unit high on the sinks' scale and counts 10 and 9 trip
       9 ns apart. The discharge, steered and never switched, draws 97 nA now and about 200 nA on
       the heavier ramp, so the sleep current alone misses 0.15 uA.
     - high
     - Open. In the request mode of the treslide architecture, section 8.3, sleep also stops the
       discharge's input units and the follower's bias, and a wake period whose race is not read,
       or a precharge of as many whole cycles as the ramp bench shows, precedes each requested
       decision.
     - a row, written with the mode, that races the first decision after a sleep of at least 1 ms
       at ss and fs with a one-count margin near count 10 and with an empty input, and the IP's
       average current at one decision a millisecond (at most 0.15 uA at typical).
   * - G5
     - The circuit work held two pieces in one. Sizing and confirming ``none_margin_us`` (two
       rounds of six race runs, about 40 minutes), the race bench at nine crossings with reruns
       (about 57 minutes), a seeded low-end run (12 race runs, about 38 minutes) and CI (64 to 90
       minutes) fill 200 to 225 minutes before any layout, and a tile redraw would then meet a
       schematic reference whose summing line still carries the 25 fF estimate against 27.5 fF
       extracted.
     - medium
     - The work follows the order of the treslide architecture, section 8. The model's rates, the
       logic's marginal races and the none decision's time as a row come first (rows E2 and E4 to
       E10). The column's margins follow (section 8.2), with the seeded low-end target written with
       the model's rates and first run on the new circuit, and the new sizes drawn into the present
       column. The race bench's reach of every crossing (section 8.5) is a piece of its own, then
       decisions on request (section 8.3). The core drawing (section 8.4) takes the tile, the reset
       line's track and the tap-row fault, and the reference becomes the same tile there.
     - none (a planning fault). Each piece is signed off on its own.
