# Systematic trim error after calibration

## 1 What failed

After calibration the threshold error of almost every column has the same sign, about +0.1 count:
the trimmed column trips later than the reference at the calibration count. The limit is
0.5 count and the worst column stays well inside it, but the error is not centred.

## 2 Cause

The successive approximation sets each bit from the MSB, keeps it when the column loses the race
against the reference and clears it when the column wins. It therefore ends on the highest code at
which the column still loses, so every trimmed column is weaker than the reference by between 0
and 1 LSB. One LSB is 1/8 unit on a column of 6 units at count 5, which moves the crossing by
ln(1 + 1/48) / ln(7/6), or 0.13 count. A uniform spread over that interval has a mean of
+0.067 count and no negative values, apart from mismatch between the races and the decision delay
of the inhibit (about 1 ns, or 0.003 count, from a run that is not recorded).

The trim bench of the sign-off run at commit 4abda94 (`.ci/run`, 2026-12-24, schematic, tt, reltol
3e-4 and kit inverters at the logic's pins; 13 of its 16 seeds completed before the run was stopped,
and which 13 is not recorded) gives 104 trimmed columns. Their error after trim has a mean of
+0.064 count, a spread of 0.036 count, and lies between -0.006 and +0.141 count; 102 of the 104
are positive. The mean matches the half LSB above, and the worst column (0.141 count) is one LSB
plus mismatch between the races.

## 3 Why it stays

Centring the error would need the reference to carry an extra half LSB (1/16 unit) during
calibration only, for example a stack of sixteen unit devices switched by cal, and then a final
code one step up. That buys about 0.07 count against a limit of 0.5 count and adds an analog
source that exists only to be switched off, so the offset stays and is documented here. The model
of the release carries it as a term of the trim error.
