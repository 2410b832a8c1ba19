# Empty race: the reference trips at the end of the race

## 1 What failed

The trim bench ends with a race in which every row is off and the reference carries its extra
half unit (1.5 units against 1.0 to 1.2 in the trimmed empty columns). In the first four mismatch
seeds at tt (`signoff sim signoff/treslide.toml trim --corner tt_1p20V_27C --samples 4`, schematic,
2026-12-24) no empty column tripped, but the reference tripped only 6.75 to 6.92 us after the
start of the 7 us race in three seeds and not at all in the fourth. With the read-out of the time
(none = reference fired and no column fired) that fourth seed reported neither valid nor none.
These seeds ran before commit 9579f39, which changed the read-out, and the commit they ran on is
not recorded.

## 2 Cause

A column trips at tau ln(12 I_u / I) after the race starts, plus the time its summing line takes
to charge to the detector's trip (about 0.34 V, from a run that is not recorded) on the growing
excess current. At 1.5 units both terms are long: in the same runs a five-row column (6 units)
trips 3.9 us into the race and a six-row column 3.5 us, so the count spacing near count 5 is
0.38 us against the 0.22 us of the plan, and the detection delay, which grows as 1/sqrt(I), takes
most of the race at 1.5 units.

## 3 Fix

The read-out of the time was changed to report none whenever no column fired, whether the
reference tripped or the race ended with no latch set, and that was the read-out of the sign-off
run of 9579f39 below. It has been replaced since. The logic now raises none only when the
reference fired and no column did, and a race in which nothing fired raises fault, because it also
means a dead bias or ramp (design review results, row D7). valid still needs exactly one column and
no reference. The reference must therefore trip within the race for an empty input to read none.
It still trips late, and when hot after the race (reference_late_hot.md), which the project rows
none_margin and none_margin_hot hold (design review results, row E1). A column with one active cell
(2 units at mid-code) trips before the reference's 1.5 units (count_one_late.md gives the runs).
The trim bench prints `empty_ref_tripped`, `empty_columns_tripped` and the reference's trip
(`empty_ref_trip_us`), so that its time stays visible over the mismatch seeds.

In the whole sign-off run of 2026-12-24 (`.ci/run` of commit 9579f39 on a clean clone, seeds 1 to
16 at tt, schematic) no empty column tripped in any seed, the reference tripped before the end of
the race in 8 of the 16, and the logic reported none in all 16 (row `empty_pattern` met) under the
read-out of that commit. In the second release's run (`.ci/run` of 63b8b40, extracted column, 8 us
race) the reference tripped in every seed and the logic reported none in every seed.
