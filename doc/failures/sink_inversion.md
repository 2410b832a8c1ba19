# Column sink in moderate inversion

## 1 What failed

With the first column sink and replica (W = 1 um, L = 32 um) the ramp had to fall 145 mV at
tt to take a sink from 12 units (0.323 V) to 1 unit (0.178 V). The race covers only 140 mV
(7 us at 20 mV/us), so columns with low counts crossed after the race had ended. The run that gave
these levels was on the schematic before the first cut (commit b46d512, 2026-12-24), whose column
already has the new sink, and its deck and date are not recorded.

## 2 Cause

At W/L = 1/32 the sink carries its 12 units at a current density well above the weak
inversion range of the lv nFET, so it sat in moderate inversion at the start of the race.
There the gate voltage rises by more than n U_T per e-fold of current (about 52 mV from 10 to
60 nA at tt, against 31 mV in weak inversion), and the span from 12 units to 1 unit, ln 12 or
2.5 e-folds, grows with it. The run behind the 52 mV is not recorded.

## 3 Fix

The sink and the replica are now W = 1.5 um, L = 20 um. The gate area stays at 30 um2, so
mismatch is unchanged, while the current density falls by a factor of 2.4. Near 12 units the
sink is still moderately inverted (42 mV per e-fold at tt), but the span from 12 units to
1 unit shrinks to 114 mV at tt, which the ramp covers in about 5.7 us.

The 1-unit level is the lowest gate voltage the ramp must reach. The new sink measures the
levels below at Vds = 0.6 V. This note came with commit 223bcfe (2026-12-24), and the deck and
date of the sink runs behind this section are not recorded.

| Corner | 12 units (V) | 1 unit (V) |
|---|---|---|
| tt, 1.20 V, 27 C | 0.264 | 0.149 |
| ff, 1.32 V, 70 C | 0.211 | 0.081 |
| ss, 1.08 V, 0 C | 0.308 | 0.203 |

At ff the 1-unit level lies below 4 U_T (0.118 V at 70 C), so the discharge output of the ramp
leaves saturation in the last 2 us of the race there and its current falls by about 12 % by
the end. At tt the output stays saturated over the whole race. The ramp schematic of commit
223bcfe gives both results, at ff 1.32 V 70 C and at tt, and the run behind them is not recorded.
