# CPU time of the whole-circuit benches

## 1 What failed

The plan budgets 8 CPU-minutes for a race run, 4 for a trim seed, 3 for the column and rank runs,
and 200 CPU-minutes for the whole sign-off. The first cut took 25 CPU-minutes a race run and 27 to
31 a trim seed, and the whole sign-off took 608 CPU-minutes (1 h 22 min of wall time on eight
cores). The whole sign-off and the trim seeds are the `.ci/run` of commit 9579f39 on a clean clone
(2026-12-24, schematic, trim at tt on 16 seeds). Which race run of that day gave the 25
CPU-minutes is not recorded. Two gates were then set for the sign-off: a trim seed at 1,000 CPU-s
at tt, and the whole `.ci/run` at 60 minutes of wall time (design review results, row P1).

## 2 Cause

The whole circuit holds about 1,500 PSP transistors, and ngspice spends 86% of a run evaluating
them, so the cost is devices times Newton iterations. The 86% comes from a race run at tt on the
schematic first cut, the run that the design review results give in row C1, and its commit is not
recorded. The timepoints are set by the detector and latch events of every race, by the clock
edges, and by two settings. Every deck holds chgtol=1e-17, which the latches need
(latch_bench_chgtol.md). Where an XSPICE device is present ngspice also cuts trtol from 7 to 1 for
the whole circuit, which the latch bench alone (no XSPICE device) does not see.

A profile of trim seed 1 at tt (reltol 3e-4, `write` of the time vector from a copy of the run's
deck, 2026-12-24) took 1,302 CPU-s for 124,674 Newton iterations, 31,607 accepted and 10,417
rejected timepoints. Of the accepted timepoints, 50% lie from 10 ns before to 20 ns after one of
the 77 detector trips, 18% in the 200 ns after a period start (precharge, latch reset, new trim
codes and rows), 9% in the 200 ns after a race start and 9% in the all-ones write, ten wordline
pulses of about 290 timepoints each. The rest, about 36 a microsecond, follows the clock edges while
nothing else moves. A race after calibration takes 2,000 to 2,900 timepoints, nearly all of them in
the 100 ns in which the nine detectors fire, and every fired detector disturbs vbp and the shared
lines, so each trip costs about 200 timepoints in the whole IP against about 60 in the column bench.
The profile ran on the schematic, and the commit of the copied run is not recorded, nor is the
column bench run behind the figure of 60.

## 3 Levers measured

Each lever was run alone on the column bench at tt (schematic, 2026-12-24, `signoff sim
signoff/treslide.toml column --corner tt_1p20V_27C` on a scratch copy, ten runs sharing eight
cores, CPU time from ngspice's `rusage`). Every figure of the bench stayed the same. The present
settings were reltol 1e-4 with kit buffers at the logic's pins. The runs came in with commit
4abda94, and the commit they ran on is not recorded.

| Lever | CPU-s | Timepoints | Rejected | Against present |
|---|---|---|---|---|
| present settings | 620 | 41,205 | 8,131 | 1.00 |
| digital clock (d_osc) for the logic, no analog clock edges | 600 | 38,391 | 8,166 | 0.97 |
| kit inverters in place of kit buffers at the logic's pins | 503 | 38,606 | 6,906 | 0.81 |
| reltol 3e-4 | 502 | 30,956 | 6,587 | 0.81 |
| trtol kept at 7 (`set xtrtol=7`) | 420 | 24,734 | 5,265 | 0.68 |

The bench schedules were cut too. The race bench no longer idles from the end of calibration
(74.5 us) to 96 us, and runs 106.5 us instead of 126.5 us. The trim and column benches start
their decisions in the first period after calibration. The trim bench runs 106.5 us instead of
117 us, and the column bench runs 106.5 us instead of 126.5 us with one more decision.

The column and rank benches wrote all ten rows at each of their four writes, 40 wordline pulses
against the 22 that change a cell. Rows that already hold their new weights are now skipped, as a
write controller would, which took the column bench at tt and ff from 87,680 and 88,514 Newton
iterations to 80,479 and 81,159, with the same figures (one active cell trip within 0.4 ns). The
change went in with commit 8839331. The ff run before it is the reltol 3e-4 reference of attempt 6
(schematic, 2026-12-24), and the netlist, date and options of the other three runs are not
recorded.

## 4 Attempts with looser settings

Each attempt ran the race bench at the five corners and compared every detector trip of the
pattern race, from the race start, with a run of the present settings. The gate is 1% of a count
spacing, about 3.8 ns, taken from the 0.38 us count spacing of the trim bench at tt (schematic,
2026-12-24, empty_race_reference.md). Attempts 1 to 4 ran on the schematic on 2026-12-24.
Attempts 1 and 2 came in with commit 4abda94, attempts 3 and 4 with c30fbd4 and ad9203f, and
where a run's own commit is not named below it is not recorded.

1. reltol 3e-4, trtol 7, kit inverters and the digital clock: "Timestep too small" at sf
   (71.0 us) and fs (71.4 us).
2. trtol 7, kit inverters and the digital clock: tt, ff, sf and fs took 804 to 860 CPU-s against
   1,839 to 2,094 s (two runs per core), but every trip came 8 to 18 ns later than with the
   present settings, 2 to 5% of a count spacing. ss stopped with "Timestep too small" at 51.0 us.
   With the 8 us race ss stopped at 60.2 us, with 1 pF on the bias source at 13.7 us, and the
   column bench with trtol 3 at tt at 14.5 us, just after a clock edge. These runs print the
   d_cosim warning "XSPICE time is behind vtime", which no run at trtol 1 printed. The logic then
   has run ahead of a rejected analog step and can not step back, so trtol stays at 1.
3. reltol 3e-4 alone, with the kit inverters and the analog clock: the race bench at the five
   corners moved no trip by more than 2.4 ns from the present settings (ff; 1% of a count spacing
   is about 5 ns there) with 27% fewer timepoints, and the latch bench at ss moved its detector by
   1 ns and still blocked the later column. abstol=1e-14 with chgtol=1e-16 stopped at tt at
   26.5 us. The whole sign-off with reltol 3e-4 (`.ci/run` at 4abda94) then stopped in 2 of the
   16 trim seeds, at 24.5 us and 66.5 us, both clock edges (which seeds is not recorded). That run
   still had the kit inverters of attempt 4. The race runs of this attempt were made before
   commit 4abda94, which first set reltol 3e-4, and the bench of the stop at 26.5 us is not
   recorded.

4. Kit inverters at the logic's pins, with the present tolerances: the race and column benches
   passed at the five corners and `make crossings` at nine crossings (the commit of these passing
   runs is not recorded), but the whole sign-off (`.ci/run` at b4348d9) stopped in trim seed 2 at
   24.5 us and seed 6 at 44.5 us, each a few nanoseconds after a period edge, where every pin
   driver switches. With kit buffers seed 2 ran past that point (a scratch run of seeds 1 and 2),
   and a larger Newton limit (itl4=100) with the inverters did not. The commit of those two scratch
   runs is not recorded. The pins keep their kit buffers.

The digital clock printed the d_cosim warning at the present settings as well, so the logic keeps
its analog clock through an adc_bridge.

5. reltol 3e-4 with kit buffers: trim seeds 1 to 8 (`signoff sim signoff/treslide.toml trim
   --corner tt_1p20V_27C --samples 8` on the schematic, configuration of commit ad9203f,
   2026-12-24), seeds 2 and 6 among them, all completed at 1,560 to 1,721 CPU-s each, past the
   points where attempts 3 and 4 had stopped.

The runs of attempts 6 to 8 were made on 2026-12-24 on the schematic, each from a copy of a run
folder of `signoff sim` with only the `.option` line changed. Their present settings, reltol 3e-4
with Gear and kit buffers, are the configuration of commit ad9203f, and the results led to commit
8839331. Several ran at once on the eight cores, so their CPU times are only a guide; the Newton
iterations are exact. The column bench ran at ff (one active cell trip `r_t_one`, the latest
decision of the bench), the latch bench at the five corners (`signoff sim` with the latch bench
added to a scratch copy of the configuration).

6. The integration method and reltol, column bench at ff, against reltol 3e-4 with Gear
   (88,514 iterations):

   | Setting | Iterations | Against present | r_t_one shift |
   |---|---|---|---|
   | trapezoidal, reltol 3e-4 | 68,791 | 0.78 | +0.4 ns |
   | trapezoidal, reltol 5e-4 | 60,241 | 0.68 | +2.4 ns |
   | trapezoidal, reltol 7e-4 | 55,196 | 0.62 | +6.1 ns |
   | trapezoidal, reltol 1e-3 | stopped at 16.8 us, "Timestep too small" | | |
   | trapezoidal, reltol 5e-4, chgtol 1e-16 | stopped at 69.6 us | | |
   | Gear, reltol 5e-4 | 76,732 | 0.87 | +1.5 ns |
   | Gear, reltol 1e-3 | 63,114 | 0.71 | +8.3 ns |

   `newtrunc` and `maxord=3` changed no count, and a 500 ns maximum step and abstol 1e-14 changed
   less than 1% on a 30 us copy of the bench (at ff, like the table).

7. The latch bench holds no XSPICE device, so it runs at ngspice's default trtol of 7, seven times
   looser than the whole-circuit benches. There the trapezoidal rule at reltol 3e-4 set the losing
   latch at tt (its state node fell from 1.2 V to 0.04 V in one 0.7 ns step with its set path
   off), at reltol 5e-4 at ss and ff, and Gear at reltol 5e-4 did so at ss. A MOS capacitor of
   about 10 fF on the state node did not prevent it at reltol 1e-3. With trtol=1 set in the
   options, as the whole-circuit benches run anyway, Gear at reltol 5e-4 and 1e-3 and the
   trapezoidal rule at 3e-4 and 5e-4 kept every latch bench figure at the five corners (losing
   latch below 1.1 mV, inhibit 0.6 to 1.3 ns after the detector, detector times within 1 ns).
   The trapezoidal rule at 1e-3 set the losing latch at ff and sf.

8. The trapezoidal rule at reltol 5e-4 with trtol=1, race bench at the five corners: ss stopped
   at 50.2 us and fs at 60.4 us with "Timestep too small" (step 1.25e-19 s). It is dropped. Gear
   at reltol 5e-4 with trtol=1 ran the race bench at tt, ss and fs in 78,942 to 82,204 iterations
   against 91,963 to 94,278 with reltol 3e-4, and moved no trip by more than 1.6 ns.

## 5 What stays, and the gates

Kept: the shorter bench schedules, the column benches' skipped writes, the two configurations run
side by side, and Gear at reltol 5e-4 with abstol 1e-15, chgtol 1e-17 and trtol 1 in both
configurations (attempts 6 to 8). Kit buffers at the logic's pins and the analog clock stay as
they were. With these settings the race bench at tt on the extracted column took 850 CPU-s for
88,142 Newton iterations, and trim seed 1 took 1,023 CPU-s for 108,761 iterations, each run alone
(`signoff sim`, 2026-12-25, before the sign-off run of 245608f). The commit of these two runs is
not recorded.

The sign-off run of 245608f (`.ci/run` on a clean clone, 2026-12-25, both configurations side
by side on the eight cores, extracted column in every whole-circuit bench) took 69.3 minutes of
wall time and 8.5 CPU-hours of ngspice. Its 16 trim seeds at tt took 1,298 to 1,420 CPU-s each
for 105,702 to 112,826 iterations, its five race runs 1,033 to 1,092 CPU-s, and its ten column runs
285 to 335 CPU-s (README.md, section 2). The trim seeds ran in two rounds of eight and set the wall
time. The CPU times in the shared run are 22 to 39% above those of the race and trim runs made
alone (850 and 1,023 CPU-s at tt).

Both gates stayed missed after the eight attempts above: a trim seed at 1,000
CPU-s or less at tt, and the whole `.ci/run` within 60 minutes. Every tolerance lever beyond
reltol 5e-4 with Gear loosens the step control at the logic's clock edges, where d_cosim can not
step back, and the runs then stopped in some corner or seed. Not tried: starting the trim bench's
calibration 5 us earlier, and presetting the trim bench's weights by initial conditions, which
would drop the all-ones write that the specification gives the bench.

## 6 Logic at 500 kHz and the added race periods

The logic's clock went to 500 kHz (half the clock edges), the models configuration stopped running
the column bench, and the column and rank benches end after their second ranking race, while the
race bench gained two periods (the idle race and the one-cell race) and ten microseconds. The change
was timed on 2026-12-25 at tt, before (commit 8f8320a) and after (the race bench and stimulus as
committed in 63b8b40), in six runs side by side on the eight cores, with one more race run on the
machine for most of that time.

| Run | CPU-s before | CPU-s after | Timepoints before | Timepoints after |
|---|---|---|---|---|
| race bench (two periods added, 10 us longer) | 997 | 1,009 | 30,178 | 31,191 |
| trim seed 1 | 1,223 | 1,188 | 36,247 | 33,900 |
| trim seed 2 | 1,212 | 1,156 | 36,421 | 34,352 |

The race bench's idle race is its first normal period, which the first release already simulated,
and the one-cell case costs one wordline pulse and one period. Half the clock edges paid for them.
Dropping the models configuration's five column runs saves about 1,500 CPU-s of a sign-off (285 to
318 CPU-s a run in the first release's sign-off run of 245608f).

## 7 Clean-clone runs and the gates

Every run below is `.ci/run` on a clean clone, of 2026-12-25 unless the table gives another day,
with both configurations side by side on the eight cores of this machine and the extracted column in
every whole-circuit bench. The CPU times are ngspice's in the benches, with the faults' reruns left
out.

| Run | Wall time (min) | Trim seed (CPU-s) | Race run (CPU-s) | ngspice (CPU-hours) |
|---|---|---|---|---|
| first release, three runs | 64.0 to 71.2 | | | 8.5 |
| 8f8320a, a later run | 79.5 | | | 9.85 |
| benches and circuits of 63b8b40 before their commit, three runs from 13:00 to 16:46 UTC | 59.4, 64.0 and 62.0 | 1,069 to 1,274 in the first two (1,083 to 1,196 in the first) | 959 to 1,038 in the first two | 6.9 and 7.0 in the first two |
| 63b8b40, the second release's run, from 17:59 UTC with an empty HOME | 56.8 | 988 to 1,162 | 982 to 1,040 | 6.6 |
| 5380086 (documents only), from 19:59 UTC | 64.3 | 1,124 to 1,288 | 1,058 to 1,122 | 7.3 |
| 2127ce2, from 02:52 UTC on 2026-12-26 with an empty HOME | 54.7 | 969 to 1,057 | 848 to 939 (six runs) | 6.4 |
| 8d1b9c6 (logic bench's form, library build), from 03:54 UTC on 2026-12-26 with an empty HOME | 59.8 | 1,062 to 1,162 | 930 to 1,012 (six runs) | 7.0 |
| 239852c (documents only), from 14:27 UTC on 2026-12-26 with an empty HOME, cloned outside the workspace | 79.7 | 1,303 to 1,675 | 1,207 to 1,508 (six runs) | 9.5 |
| 911bba2 (documents only), from 15:51 UTC on 2026-12-26 with an empty HOME, beside the shared documents | 72.4 | 1,286 to 1,461 | 1,119 to 1,296 (six runs) | 8.6 |

Every run of the benches of 63b8b40 passed both configurations and gave every figure of the benches
exactly as the others, and only the CPU times moved. The machine's speed varied by about a fifth
between runs of the same design on the same day (79.5 minutes for 8f8320a against 64.0 to 71.2).
The design review's clean-clone run of 62cbb93 (documents only) is not timed here.
The runs of 239852c and 911bba2 changed no bench and wrote equal spec/values.csv files, whose worst
figures are those of the run of 2127ce2 in README.md. Their 34,139 and 31,101 CPU-s of ngspice are
48% and 35% more than that run's 23,096.

The run of 2127ce2 spent 23,096 CPU-s (6.4 CPU-hours) of ngspice in its benches. Its 16 trim seeds
took 969 to 1,057 CPU-s each and its six race runs 848 to 939 CPU-s. The six race runs are the five
corners and the row none_margin_hot at ss 1.32 V 70 C, which 2127ce2 adds to the sign-off as one
more race run of 848 CPU-s. The rank run took 207 CPU-s, the five column runs of
signoff/treslide_column.toml 210 to 221 CPU-s each, and the model bench 38 to 43 CPU-s a corner. No
bench gained a period, so the trim seed and the race run were not timed alone before and after. CPU
times vary by about a fifth between runs on this machine, so a difference of that size between two
runs cannot be put down to the design.

The gate of 60 minutes for the whole run was met by two of the five runs of the second release's
benches (56.8 and 59.4 minutes) and missed by three (62.0, 64.0 and 64.3 minutes), so it is not
held. The runs of 2127ce2 and 8d1b9c6 met it at 54.7 and 59.8 minutes with one race run more, and
gave the same figures (their spec/values.csv files are equal), but two runs within the machine's
spread do not show that the gate is held. The gate of 1,000 CPU-s a trim seed is missed by 14 of
the 16 seeds in the run of 63b8b40, by 9 of the 16 in the run of 2127ce2 and by all 16 in the run
of 8d1b9c6. The specification's aim of 30 minutes for CI is missed by every run.

## 8 CPU time of each bench

Each ngspice run uses one thread. The CPU time is the process's own (bench/cpu_time.sh), taken
while the two configurations shared the eight cores. The table gives every bench of the clean-clone
run of 2127ce2 (2026-12-26).

| Bench | Runs | CPU time, s | Timepoints | Rejected timepoints | Newton iterations |
|---|---|---|---|---|---|
| trim | 16 seeds at tt | 969 to 1,057 (16,204 in all) | 32,728 to 35,428 | 8,124 to 8,974 | 98,673 to 106,834 |
| race | five corners and ss 1.32 V 70 C | 848 to 939 (5,409 in all) | 29,638 to 31,804 | 6,523 to 7,378 | 86,933 to 93,880 |
| column (signoff/treslide_column.toml) | five corners | 210 to 221 | 20,717 to 21,240 | 4,702 to 4,949 | 60,257 to 62,869 |
| rank | ss | 207 | 20,362 | 4,825 | 60,717 |
| ramp | tt | 5.7 | 3,835 | 196 | 10,484 |
| model | five corners, twelve decks each | 38 to 43 a corner | not printed | not printed | not printed |

The logic and flow benches run no ngspice. In the run they took about 14 s and 433 s of wall time
(their log files' times). The faults reran their rows (ramp and model at five corners, the logic
bench twice) in 86 s, and the drawn column's layout fault its DRC in 10 s. The whole `.ci/run` took
54.7 minutes of wall time, and its benches 6.4 CPU-hours of ngspice (23,096 CPU-s, the faults'
reruns left out). The row none_margin_hot adds one race run (848 CPU-s) to the sign-off, and no
bench gained a period. The machine's speed varies by about a fifth between runs of the same
design. The earlier runs, the timing of the change to 500 kHz and the CPU gates are in sections 6
and 7.
