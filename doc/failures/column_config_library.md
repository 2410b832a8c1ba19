# Drawn column judged on the schematic

## 1 What failed

The first clean-clone run of the drawn column's configuration (`.ci/run` of f4290d2, 2026-12-25)
failed its spec check: "column_rank_6_7: treslide_bias, treslide_ramp, treslide_inhibit,
treslide_refcol, treslide_wires has no layout yet; met on the schematic". DRC, LVS and the column
bench's figures were right.

## 2 Cause

In a configuration of kind analog every library cell that a row's bench touches must be extracted.
signoff/treslide_column.toml listed the schematic reference column, ramp, bias, inhibit and wires
as library cells without layout. With those removed, `signoff sim` still reported "met on the
schematic", because the reference column uses the cell, trim and latch, which stayed library cells.

## 3 Fix

The configuration lists the drawn column alone, and gives the column's own schematic as four files
(the column, cell, trim and latch), which LVS needs. The bench includes the other blocks itself, so
they are its schematic fixture, as the reference is meant to be. `signoff sim` then reported
column_rank_6_7 met on the extracted netlists (the corner and commit of that run are not
recorded), and the sign-off runs of 245608f and c37a20a (`.ci/run` on clean clones, 2026-12-25,
column bench at the five corners on the extracted column) passed the configuration.
