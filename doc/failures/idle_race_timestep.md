# The race bench stopping in the idle race at ss

## 1 What failed

The race bench gained an idle race (the first normal period, 74.5 to 84.5 us: every row off, ones
in the columns, zeros in the reference), a one-cell race and the logic at 500 kHz. With its
largest step at 100 ns (`tran 100n 116.5u`) it ran at tt, ff, sf and fs, but at ss 1.08 V 0 C it
stopped with "Timestep too small; time = 84.2931 us", and every row of the bench at ss went
unmeasured. With the largest step at 80 ns it stopped at 84.2975 us. Both runs used the extracted
column, `signoff sim signoff/treslide.toml race` on the uncommitted working tree of 2026-12-25 on
top of commit 8f8320a, with other runs sharing the eight cores.

## 2 Cause

In the idle race no column has an active cell, and at a corner without mismatch the eight columns
are the same netlist with the same trim code (10 at ss). Their summing lines rise on leakage alone
and cross the detector's trip in the same instant: in the run that passed (below) all eight
detectors tripped at 84.366 us, 0.68 us after the reference. Both stops came 70 ns before that
instant, as the eight detectors enter their high-gain region together. The run was not probed
inside those 70 ns, so which node the step control gave up on is not recorded. The first release's
race bench ran the same period with the 1 MHz clock and passed at ss; the clock edges and the
logic's events fall at other times now, and the step sequence into the idle trip is a different
one.

## 3 Fix

The largest step is 120 ns (`tran 120n 116.5u`), with the options of the configuration unchanged.
With it the bench ran at all five corners (same tree, `signoff sim signoff/treslide.toml race
--corner ss_1p08V_0C,tt_1p20V_27C,ff_1p32V_70C,sf_1p08V_0C,fs_1p32V_70C -j 4`, eight runs sharing
the cores), and every row was met:

| Corner | idle: none read | idle: first column's trip after the reference's | winner delay at the pins | CPU-s |
|---|---|---|---|---|
| tt | 1 | 0.63 us | 7.99 us | 1,061 |
| ss | 1 | 0.68 us | 7.99 us | 1,062 |
| ff | 1 | 0.21 us | 7.99 us | 1,029 |
| sf | 1 | 0.63 us | 7.99 us | 1,064 |
| fs | 1 | none tripped within the race | 7.99 us | 940 |

At tt the 100 ns bench took 1,272 CPU-s and 31,291 timepoints (with five to eight other runs on
the machine), and the 120 ns bench 1,061 CPU-s and 31,191 timepoints.

ngspice gives the same steps for the same deck and options, so the sign-off repeats these runs;
the clean-clone run of 63b8b40 (README.md, section 2), with the 120 ns step, gave the same
figures at all five corners. The fix is a numerical
one and no physical margin: the simultaneous trip is an artefact of identical columns, which
mismatch separates in silicon.

## 4 Still open at the crossings

The race bench at the nine crossings of mk/crossings.toml (`signoff sim mk/crossings.toml race
-j 8` on the benches as committed in 63b8b40, 2026-12-25) stopped twice with the
120 ns step:

| Crossing | Stop | Where |
|---|---|---|
| ss 1.08 V 0 C, passives bcs | 83.866 us, "trouble with node ibias_s" | idle race, 7.36 us after its start |
| tt 1.32 V 0 C | 103.714 us | one-cell race, 7.21 us after its start, 0.54 us after the reference's trip, where the seven empty columns would trip together |

So the 120 ns step holds the five sign-off corners only, and the cause, a step control that gives
up where identical detectors switch together, is not repaired. Not tried: breaking the symmetry in
the corner benches (which would have to stay physical, such as the columns' own wire loads), or
other options for this bench alone, which the configuration's single `[spice]` table does not
give.
