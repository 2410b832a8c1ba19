# Model bench without its shared blocks

## 1 What failed

The first run of the model bench under signoff (`signoff sim signoff/treslide.toml model --corner
tt_1p20V_27C`, 2026-12-25) stopped in its column deck with "unknown subckt: xbias ... treslide_bias".

## 2 Cause

A command bench gets in $SIGNOFF_NETLIST only the cell that it names, here the extracted column,
which is flat. The model's decks also instantiate the bias, ramp, inhibit and a lone unit cell.

## 3 Fix

model/bench.py writes an include file of the schematics in ip/ for every block that the netlist
does not define, and every model deck includes it after the netlist. The rerun completed at tt with
crossing_error_pct 3.35%, and at the five corners with 1.3 to 4.0%. The rerun at tt was a
`signoff sim` of 2026-12-25 that compares the model with the extracted column, and its commit is
not recorded. Whether the five-corner range comes from further reruns or from the sign-off run of
245608f is not recorded either. That sign-off run (extracted column, 2026-12-25) gave the same
3.35% at tt and the same range.
