# d_cosim library rebuilt under running simulations

## 1 What failed

On 2026-12-26 two `signoff sim` runs of the race bench (tt, and two mismatch seeds at fs) stopped
about ten minutes in with ngspice's exit code -11 (a segmentation fault), after the control logic
had been edited and `make cosim` had rebuilt build/cosim/treslide_cosim.so while they ran. Both
runs were started again on the new library and completed.

## 2 Cause

mk/logic.mk copied the new library over the old file with `cp`, which rewrites the same file in
place. Every running ngspice has that file mapped through d_cosim, so its code changed under it.

## 3 Fix

mk/logic.mk writes the new library beside the old one and renames it into place. A running
simulation keeps the old file, which the rename unlinks but does not change, and a new one loads
the new library. `make cosim` after a change of rtl/treslide_ctrl.sv gave the library a new inode
while the tests passed as before (`make test`, 2026-12-26).
