# CPU time of the whole-circuit benches

## 1 What failed

The plan budgets 8 CPU-minutes for a race run, 4 for a trim seed, 3 for the column and rank runs,
and 200 CPU-minutes for the whole sign-off. The first cut took 25 CPU-minutes a race run and 27 to
31 a trim seed, and the whole sign-off took 608 CPU-minutes (1 h 22 min of wall time on eight
cores). The corners work gates a trim seed at 1,000 CPU-s at tt and the whole `.ci/run` at 60
minutes of wall time.

## 2 Cause

The whole circuit holds about 1,500 PSP transistors, and ngspice spends 86% of a run evaluating
them, so the cost is devices times Newton iterations. The timepoints are set by the detector and
latch events of every race, by the clock edges, and by two settings. Every deck holds
chgtol=1e-17, which the latches need (latch_bench_chgtol.md). Where an XSPICE device is present
ngspice also cuts trtol from 7 to 1 for the whole circuit, which the latch bench alone (no XSPICE
device) does not see.

## 3 Levers measured

Each lever was run alone on the column bench at tt (schematic, 2026-12-24, `signoff sim
signoff/treslide.toml column --corner tt_1p20V_27C` on a scratch copy, ten runs sharing eight
cores, CPU time from ngspice's `rusage`). Every figure of the bench stayed the same.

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

## 4 Attempts with looser settings

Each attempt ran the race bench at the five corners and compared every detector trip of the
pattern race, from the race start, with a run of the present settings. The gate is 1% of a count
spacing, about 3.8 ns.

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
   16 trim seeds, at 24.5 us and 66.5 us, both clock edges. That run still had the kit
   inverters of attempt 4.

4. Kit inverters at the logic's pins, with the present tolerances: the race and column benches
   passed at the five corners and `make crossings` at nine crossings, but the whole sign-off
   (`.ci/run` at b4348d9) stopped in trim seed 2 at 24.5 us and seed 6 at 44.5 us, each a few
   nanoseconds after a period edge, where every pin driver switches. With kit buffers seed 2 ran
   past that point (a scratch run of seeds 1 and 2), and a larger Newton limit (itl4=100) with the
   inverters did not. The pins keep their kit buffers.

The digital clock printed the d_cosim warning at the present settings as well, so the logic keeps
its analog clock through an adc_bridge.

## 5 What stays, and the gates

Kept: the shorter bench schedules and reltol 3e-4. Kit buffers at the logic's pins, the analog
clock, abstol=1e-15, chgtol=1e-17 and trtol 1 stay as they were. With reltol 3e-4 the earlier
trim failures came only with kit inverters, and seeds 2 and 6, which stopped then, were run again
with kit buffers (attempt 5 below).

5. reltol 3e-4 with kit buffers: trim seeds 1 to 8 (`signoff sim signoff/treslide.toml trim
   --corner tt_1p20V_27C --samples 8`), seeds 2 and 6 among them, ran 23.8 CPU-minutes each without
   stopping, past 24.5 us and 44.5 us, and all completed at 1,560 to 1,721 CPU-s each.

The sign-off run of c30fbd4 (kit buffers, reltol 1e-4, started 2026-12-24 19:59) measured the CPU
times in README.md, section 2: race 1,759 to 1,821 CPU-s, column 540 to 612 CPU-s, with eight
runs on eight cores. Its trim seeds would have taken about 2,200 CPU-s each, and the whole run
about 110 minutes, too close to CI's limit of 120, which is why reltol 3e-4 was taken up again.

Both gates of the corners work are missed after the attempts above: a trim seed at 1,000 CPU-s or
less at tt (1,560 to 1,721 CPU-s with reltol 3e-4), and the whole `.ci/run` within 60 minutes (not timed whole; about 110 minutes at reltol 1e-4 from the CPU times). Every tolerance
lever beyond reltol 3e-4 loosens the step control at the logic's clock edges, where d_cosim can
not step back, and the runs then stopped in some corner or seed. Not tried: starting the trim
bench's calibration 5 us earlier (written, not run), and presetting the trim bench's weights by
initial conditions, which would drop the all-ones write that the specification gives the bench.
