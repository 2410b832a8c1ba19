# Latch current at ff 70 C

## 1 What failed

The latch bench drew 13.8 nA per latch at ff, 1.32 V, 70 C, against about 5 nA at tt. Over 6 nA of
it flowed during precharge, when nothing switches, and latch A averaged 37 nA in the 2 us before its
crossing. These latch bench runs (bench/latch.sp) were on the schematic of an earlier latch that no
commit holds, before the first cut (commit b46d512, 2026-12-24), and their date is not recorded.

## 2 Cause

The hold inverter's nFET had been made weak with L = 1 um, and a long lv nFET leaks about 3 nA at
ff 70 C with its gate at 0 V. The 0.3 um output pFET added 0.7 nA. Before the crossing the summing
line waits near 0.15 V, where the triode sink still carries the column current, and a single
minimum nFET input put the trip at 0.16 V, so both detector stages conducted several nA there. The
runs behind the device leakages and the 0.15 V and 0.16 V levels are not recorded.

## 3 Fix

The hold nFET is a minimum device in series with an nFET on rstb, so the reset pFET no longer has
to overpower it, and the output pFET is 0.15 um wide. Each detector input is two stacked minimum
nFETs, which raises the trip by about 40 mV at every corner (0.21 V at ff 70 C, 0.45 V at ss 0 C)
and cuts the current before the crossing to 6 nA. The latch now draws 9.2 nA at ff 70 C in the
latch bench. These figures came in with the first cut (schematic), and the runs that gave the
trip levels are not recorded.
