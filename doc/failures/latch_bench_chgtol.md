# Latch flip and step failure in the latch bench

## 1 What failed

At ff 70 C the output latch set about 5 ns before its detector output rose, in one 0.25 ns step,
while its set path was off. No device can move that charge, so the result was numerical. Setting
trtol=1 removed it, but the ss 0 C run then stopped with "Timestep too small" during a later
regeneration.

## 2 Cause

ngspice's default chgtol is 10 fC. The latch and detector nodes hold about 2 fC, so the truncation
error check ignored them and accepted steps that jumped between the two states of the latch.

## 3 Fix

The bench sets chgtol=1e-17 and keeps the default trtol. It then gives the same figures at every
corner with maximum steps of 5, 10 and 20 ns. It also prints inhibit_ns, which turns negative if a
latch sets before its detector fires. Any bench that contains these latches needs the same option.
