# Slow detector edge on a single starved stage

## 1 What failed

The first detector had one starved stage (a minimum nFET on sum against a one-unit pFET on vbp)
driving an inverter, with the regeneration pFET on its output. With sum rising at 0.05 V/us the
stage output took 260 ns from 90% to 10% of vdda at tt, against 20 ns for any full-swing gate input.
No commit holds that detector. The run was on the schematic before the first cut (commit
b46d512, 2026-12-24), and its bench and date are not recorded.

## 2 Cause

The regeneration pFET conducts nothing useful until the stage output has fallen about 0.3 V, and
until then the output only integrates a few nA of excess current into its own capacitance. A
regeneration pFET that turned on earlier would leak onto sum before the crossing. The run behind
the 0.3 V and the few nA is not recorded.

## 3 Fix

A second, ratioed stage on sum trips 0.25 to 0.4 V above the first. Sum reaches that level only
while it regenerates, so the second stage falls in 1.3 to 2 ns at every corner, and only this stage
drives a CMOS gate. Both stages and the regeneration pFET are supplied through a pFET that the
detector output opens, so a fired detector draws no static current. The trip offset and the fall
times came in with the first cut (schematic, five sign-off corners), and the bench of the runs
that gave them is not recorded.
