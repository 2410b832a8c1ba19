# CPU time of the whole-circuit benches

## 1 What failed

The plan budgets 8 CPU-minutes for a race run, 4 for a trim seed, 3 for the column and rank runs,
and 200 CPU-minutes for the whole sign-off. On the schematic, one ngspice thread each, the runs of
2026-12-24 took:

| Run | Simulated | CPU time | Budget |
|---|---|---|---|
| race, tt (`signoff sim ... race --corner tt_1p20V_27C`) | 126.5 us | 25.8 min | 8 min |
| race, ss 1.08 V 0 C (`signoff sim ... race --corner ss_1p08V_0C`) | 126.5 us | 24.8 min | 8 min |
| trim, tt, four seeds (`signoff sim ... trim --corner tt_1p20V_27C --samples 4`) | 117 us | 30.9 min a seed | 4 min |
| column, tt (`signoff sim ... column --corner tt_1p20V_27C`) | 126.5 us | 6.9 min | 3 min |
| whole sign-off in `.ci/run` on a clean clone, eight cores | all benches | 608 min (1 h 22 min wall) | 200 min (30 min wall) |

In that whole run each ngspice run took, in wall time with eight runs on eight cores: race 1,334 to
1,532 s (ss 1,532 s), a trim seed 1,606 to 1,845 s, column and rank 362 to 387 s.

With the default limit of 30 minutes a run, the first race and trim runs at tt were stopped by
signoff while eight other runs shared the cores.

## 2 Cause

The whole circuit holds about 1,500 PSP transistors (nine columns of ten cells, the trim DACs, the
latches and the 79 kit buffers between the logic and the analog pins), and every step is held to
chgtol=1e-17, which the latches need (latch_bench_chgtol.md). A run spends about 11.5 ms on one
Newton iteration. The race bench simulates power-up, calibration (6.7 periods) and two decisions;
the trim bench calibration and four races.

## 3 What was done

- The maximum step of the race, trim and column benches went from 10 ns to 100 ns: the column
  figures stayed the same and the CPU time fell 8%.
- chgtol=1e-16 gave the same latch and column figures and 12% less CPU time, but was not adopted
  without a whole run at every corner; 1e-15 is wrong at ss (latch_bench_chgtol.md).
- The trim bench starts its five-row race ten periods earlier, right after calibration (it checks
  that calibration was done first), which shortens it from 137 to 117 us.
- The race and trim benches have minutes = 60, the column and rank benches 30.

The budgets are still missed by a factor of 2 to 8. Not tried yet: a digital clock source for the
logic (a probe of the first cut saved 12%). The whole sign-off's wall and CPU time stand in README.md.
