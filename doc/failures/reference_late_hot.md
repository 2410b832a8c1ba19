# The reference tripping after the race when hot

## 1 What failed

With every row off, the reference (empty, with its half unit on) must trip within the 8 us race so
that the logic reads none. In the race bench at the crossing ss 1.32 V 70 C (`signoff sim
mk/crossings.toml race -j 8` on the benches as committed in 63b8b40, extracted column, 2026-12-25) no
detector tripped within the idle race, and the logic raised fault (nothing fired) instead of none.
The row idle_none is held at the five sign-off corners, where it was met in the clean-clone run of
63b8b40; the crossings are outside the sign-off.

The reference's trip in the idle race, after the race start, in the same runs and in the
clean-clone run of 63b8b40 (five corners):

| Condition | Reference trips after the race start (us) |
|---|---|
| ff 1.32 V 70 C | 6.61 |
| ff 1.32 V 0 C | 6.66 |
| ff 1.08 V 70 C | 6.81 |
| tt 1.08 V 0 C | 6.79 |
| tt 1.32 V 0 C | 6.88 |
| sf 1.08 V 0 C | 6.94 |
| ff 1.32 V 70 C, passives wcs | 7.00 |
| ss 1.08 V 0 C | 7.19 |
| tt 1.20 V 27 C | 7.20 |
| fs 1.32 V 70 C | 7.68 |
| tt 1.08 V 70 C | 7.76 |
| tt 1.32 V 70 C | 7.83 |
| ss 1.32 V 70 C | not within the race (8 us) |

In the one-cell race of the same run at ss 1.32 V 70 C the reference tripped 7.97 us into the race,
and column 3 with its single cell at 7.10 us, so that decision was read right with 0.03 us to spare.

The sign-off run of 2127ce2 (a clean-clone `.ci/run`, 2026-12-26, extracted column) reran the race
bench at ss 1.32 V 70 C as the row none_margin_hot, with the ss corner's wcs passives. The reference
again did not trip within the idle race, and the logic read fault, so the row has no figure. In the
one-cell race column 3 tripped 7.41 us into the race and the reference did not trip within it, so
that decision was read right. A `signoff sim` run of the race bench at tt 1.32 V 70 C on 2127ce2
(extracted column, 2026-12-26) gave none_margin_us 0.170 us.

## 2 Cause

The reference carries one and a half units against a sink that starts at the replica's twelve
units. Its line can charge only once the ramp has brought the sink below that current, about
n U_T ln(12 / 1.5) of ramp, and then needs the time to charge the line to the detector's trip on
the small excess. Both terms grow with n U_T, so the hot conditions are the slow ones (as for the
single cell, doc/failures/count_one_late.md). At ss 1.32 V 70 C the sum passes the 8 us race; why
the slow nFETs add to the hot conditions' delay there has not been separated by a run. The case of a single
active cell is the same with a little more current, and it is 0.8 to 0.9 us earlier.

## 3 Fix

Not made in the circuit yet. The race bench prints the reference's trip in the idle race
(`idle_ref_trip_us`) and its margin to the edge that reads the latches, the fourth rising clock
edge after the race start (`none_margin_us`). The project rows none_margin (at least 1.0 us at the
five corners) and none_margin_hot (at least 0.9 us at ss 1.32 V 70 C) hold that margin, and both
are unmet in the design as it stands (0.32 us at fs, no trip at ss 1.32 V 70 C).

The margin must also cover the trip's spread on a die, from the reference's own mismatch and the
ramp's, which the design review estimates at a sigma of 0.17 to 0.21 us. Where 4.5 times the sigma
of the reference's trip over the trim bench's 16 seeds exceeds 0.9 us, that sets the limit at the
crossing (goal none_margin_hot_over_4p5_sigma_us). In the run of 2127ce2 that sigma was 0.221 us
(trim bench, extracted column), so the limit at the crossing is 0.99 us. The review's DC sweeps of
the sink put the ramp's fall from 12 to 1.5 units at 100 mV at tt and 115 mV at ss 70 C, because the
sink is moderately inverted at 120 nA, and the line then needs about 2 us to charge to the
detector's trip. The sink is to grow in area at a W/L that keeps the ramp above the discharge's
saturation at the reference's trip at ff and fs 70 C, and the rest of the time is to come from the
line charge (the detector's trip swing and the line's capacitance). A wider sink alone would bring
the 1.5-unit level below the discharge's headroom when hot (design review results, rows E1, G2 and
G3).
