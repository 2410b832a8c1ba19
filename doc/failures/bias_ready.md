# Bias readiness after boost

## 1 What failed

The boost pull-down cannot bring vbp within 1% of its final current inside two 10 us
periods. The bias bench (bench/bias.sp, 4 pF on vbp, boost from 10 us to 11 us) measures the
times below, counted from the end of boost. The runs are on the schematic and came in with the
first cut (commit b46d512, 2026-12-24).

| Corner | Ready after boost (us) |
|---|---|
| tt, 1.20 V, 27 C | 35.6 |
| ss, 1.08 V, 0 C | 32.9 |
| ff, 1.32 V, 70 C | 38.9 |
| sf, 1.08 V, 0 C | 33.1 |
| fs, 1.32 V, 70 C | 39.0 |

Without boost the same bench needs 61 us at tt. With 6 pF on vbp, which is 240 unit gates
at the 25 fF that one unit measures at 10 nA, boost gives 43 us. The corner of the 6 pF run and
the run that measured the 25 fF are not recorded.

## 2 Cause

Near its final value vbp settles with the time constant C nU_T / I_ref of the diode, about
7 us for 4.6 pF and 20 nA. From any landing more than a few tens of percent away in
current, reaching 1% takes about ln(100), or 4.6, time constants, whatever the pull-down
did before. Meeting 20 us would need a landing within about 5 mV of the final value, and
that value is known only to the slow node itself. A pull-down tuned to land close at tt
(W = 0.15 um, L = 40 um, 26 us) lands above the final value at ss and needs 46 us there. Those
two times come from runs of that pull-down made before the first cut, and their bench is not
recorded.

## 3 Fix

No fix was found within the block. The pull-down (W = 0.15 um, L = 10 um) is sized to land
below the final value at every corner, which holds recovery near 4.6 time constants. The
calibration's ready test (winref in two successive periods) must therefore expect about
four periods after boost.

## 4 Pull-down leakage

The first pull-down returned to vssa and leaked 1.1 nA into vbp at ff, 70 C with boost low,
which is 5% of the reference. In this kit a longer lv nFET is not a cure: at Vgs = 0 a
W = 0.15 um device leaks 0.27 nA at L = 0.13 um, 3.6 nA at L = 1 um and 0.49 nA at L = 30 um.
The pull-down now returns to the complement of boost, which sits at vdda while boost is
low, so its gate is well below both terminals and the unit current at ff is unchanged. The
device figures are at ff, 70 C, as the bias schematic of commit b46d512 states. The runs behind
this section were made before that commit, and their decks are not recorded.

## 5 In the whole circuit

The race bench at tt (`signoff sim signoff/treslide.toml race --corner tt_1p20V_27C`, schematic,
2026-12-24, a run made before commit 9579f39) samples vbp at each race start after boost: 0.819,
0.877, 0.897, 0.905, 0.908 and 0.909 V through calibration, then 0.915 V in both normal-mode
periods. Calibration, which ends after 6.7 periods, therefore runs its first trim races on a vbp
that is still rising; each race compares a column with the reference on the same vbp, and in the
whole sign-off run of the same day (`.ci/run` of commit 9579f39, 16 trim seeds at tt, schematic)
every column ends within 0.161 count after trim, the worst in seed 13. The last samples hold a
further 6.6 mV step at the change to normal mode, so `bias_ready_us` (72 us) marks that step
rather than the settling of the diode.

The figure never had a row, and the race bench no longer prints it. On the extracted column it
landed on the last of its samples at every corner, because vbp at the race starts moves with the
trim codes in calibration, so it was no settling time (design review results, rows R4 and E10).
The bias's settling time is that of the bias bench, 32.9 to 38.9 us after boost at the nine
crossings (doc/crossings.md). The calibration's ready test shows that the reference fires, not that
the bias has settled.
