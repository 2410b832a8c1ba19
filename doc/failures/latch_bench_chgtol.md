# Latch flip and step failure in the latch bench

## 1 What failed

At ff 70 C the output latch set about 5 ns before its detector output rose, in one 0.25 ns step,
while its set path was off. No device can move that charge, so the result was numerical. Setting
trtol=1 removed it, but the ss 0 C run then stopped with "Timestep too small" during a later
regeneration. These latch bench runs (bench/latch.sp, schematic) were made before the first cut,
whose commit (b46d512, 2026-12-24) already sets chgtol in the bench, and their date is not
recorded.

## 2 Cause

ngspice's default chgtol is 10 fC. The latch and detector nodes hold about 2 fC (an estimate whose
run is not recorded), so the truncation error check ignored them and accepted steps that jumped
between the two states of the latch.

## 3 Fix

The bench sets chgtol=1e-17 and keeps the default trtol. It then gives the same figures at every
corner with maximum steps of 5, 10 and 20 ns (latch bench of the first cut at the five sign-off
corners, schematic). It also prints inhibit_ns, which turns negative if a latch sets before its
detector fires. Any bench that contains these latches needs the same option.

## 4 Looser values tried for speed

To shorten the whole-circuit benches, looser values were run on the schematic (2026-12-24, before
commit 9579f39, which recorded them, with reltol 1e-4):

| chgtol | latch bench, ss 1.08 V 0 C | latch bench, ff 1.32 V 70 C | column bench, tt |
|---|---|---|---|
| 1e-17 | losing latch stays low (1.1 mV), inhibit_ns 1.28 | inhibit_ns 0.61 | rank_ok 1, 412 CPU-s |
| 1e-16 | losing latch stays low (1.0 mV), inhibit_ns 1.29 | inhibit_ns 0.61 | rank_ok 1, 361 CPU-s |
| 1e-15 | losing latch sets (1.08 V) | inhibit_ns 0.61 | "Timestep too small" at 50.8 us |

1e-15 is wrong at ss. 1e-16 gave the same figures and 12% less CPU time on the column bench, too
little to change a setting that every bench shares without a whole run at every corner, so all
benches keep 1e-17. A larger maximum step (100 ns instead of 10 ns) gave the same column figures
(slope 21.05 against 21.04 mV/us) and 8% less CPU time, and is used by the race, trim and column
benches. Those two column bench runs are from the same day on the schematic, and their corner is
not recorded.

## 5 trtol

The latch bench holds no XSPICE device, so ngspice ran it at its default trtol of 7, while every
whole-circuit bench runs at trtol 1. At trtol 7 the losing latch set at ss with reltol 5e-4, in
one step with its set path off. The options of both configurations now set trtol=1, so the block
benches are held as tightly as the whole circuit; with it the latch bench keeps its figures at the
five corners up to reltol 1e-3. Both results come from attempt 7 of doc/failures/cpu_budget.md
(latch bench at the five corners, schematic, 2026-12-24).
