# One active cell tripping at the end of the race

## 1 What failed

A column with one active cell must beat an empty array, in which the reference carries its 1.5
units and every other column only its trim. With the first timing (3 us precharge, 7 us race) no
bench ran that case. A column bench of that pattern at tt and fs 1.32 V 70 C (schematic,
2026-12-24, count one in column 0, the reference empty with its half unit on) gave the trips
below. The run predates commit 4abda94, which added this race to the column bench, and the commit
it ran on is not recorded.

| Corner | Column 0 trips after the race start | Outcome |
|---|---|---|
| tt, 1.20 V, 27 C | 6.9 us | won, 0.1 us before the race ended |
| fs, 1.32 V, 70 C | none within the race | no latch set, read as none |

## 2 Cause

Column 0 carries one unit and its trim (code 7, 1.875 units at tt). Its sink falls from the
replica's 12 units to 1.875 units as the ramp drops about 100 mV, because the sink is moderately
inverted near the top of the ramp (sink_inversion.md). At 20 mV/us that takes 5 us. The summing
line then needs another 1.9 us to reach the detector's trip on the slowly growing excess current.
The two terms make up the 6.9 us of the tt run above. At 70 C n U_T is 15% larger, and both terms
grow with it.

## 3 Fix

The precharge became 2 us and the race 8 us, in the same 10 us period. With the 1 MHz clock of
that time these were two cycles and eight, and at the logic's present 500 kHz they are one 2 us
cycle of precharge and four of race. The ramp still needs under 1 us to return to the replica
level after a full race, and the summing lines and latches reset within nanoseconds, so 2 us of
precharge is enough. The runs that gave these
two reset times are not recorded. With the 8 us race the column bench's last race gave, in the
sign-off run of commit c30fbd4 (`.ci/run` on a clean clone, schematic, reltol 1e-4, 2026-12-24):

| Corner | Column 0 trips after the race start | Outcome |
|---|---|---|
| tt, 1.20 V, 27 C | 6.17 us | valid, winner 0 |
| ss, 1.08 V, 0 C | 6.20 us | valid, winner 0 |
| ff, 1.32 V, 70 C | 5.65 us | valid, winner 0 |
| sf, 1.08 V, 0 C | 5.97 us | valid, winner 0 |
| fs, 1.32 V, 70 C | 6.54 us | valid, winner 0 |

The column bench held this race until commit 63b8b40. The race bench's one-cell race now holds
the case in the whole IP, one active cell in column 3 against seven calibrated empty columns and the
empty reference, with the project row `one_against_none` at the five corners, and `make crossings`
runs it at the crossings (doc/crossings.md, section 3). A lower detector trip or a lighter summing
line would shorten the second term only, and a sink further in weak inversion would push the
1-unit level below the discharge source's headroom at 70 C.
