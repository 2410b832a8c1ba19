# Crossings of the corners

The five sign-off corners pair slow devices with low supply and cold, and fast devices with high
supply and hot. The specification's ranges (1.08 to 1.32 V, 0 to 70 C) allow every other pairing,
and the passives can lie at the other end from the transistors. Each block's shortest bench was run
once at those crossings, outside CI, with `make crossings` (`signoff sim mk/crossings.toml ramp
bias latch column`, schematic netlists, reltol=1e-4, run on 2026-12-24). The run used the
committed circuits, tolerances and decks, except that the logic's pins in the column bench were
then driven by kit inverters, which the benches have since replaced by kit buffers
(doc/failures/cpu_budget.md, attempt 4), and mk/crossings.toml now has reltol=3e-4, as the
sign-off configuration has. It has not been run again with either change. The column bench covers the cell, trim, column, reference
column, ramp, bias and inhibit blocks together, with the logic through d_cosim.

## 1 Results

Each row below is one crossing. The latch bench races two detectors 0.2 us apart on one inhibit
and must block the later one. The column bench calibrates, ranks counts 6 and 7 both ways and then
races one active cell against an empty reference with its half unit on. The bias bench gives the
time for vbp to come within 1% of its final current after boost (bias_ready.md).

| Crossing | Ramp slope (mV/us) | Bias ready (us) | Latch trip (V) | Later column blocked | Ranks 6 and 7 | One against none | One trips after (us) | vbp rise (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, 70 C | 19.30 | 38.9 | 0.388 | yes | yes | yes | 6.95 | 7.0 | met |
| ff, 1.08 V, 70 C | 19.32 | 38.8 | 0.212 | yes | yes | yes | 6.01 | 6.0 | met |
| ff, 1.32 V, 0 C | 20.03 | 33.2 | 0.286 | yes | yes | yes | 5.66 | 7.1 | met |
| tt, 1.08 V, 0 C | 20.04 | 33.1 | 0.364 | yes | yes | yes | 5.84 | 6.0 | met |
| tt, 1.08 V, 70 C | 18.97 | 38.7 | 0.292 | yes | yes | yes | 6.68 | 6.0 | met |
| tt, 1.32 V, 0 C | 20.15 | 33.3 | 0.365 | yes | yes | yes | 5.86 | 7.0 | met |
| tt, 1.32 V, 70 C | 19.13 | 38.9 | 0.294 | yes | yes | yes | 6.68 | 7.0 | met |
| ff, 1.32 V, 70 C, res and cap wcs | 18.78 | 38.9 | 0.213 | yes | yes | yes | 6.00 | 6.9 | met |
| ss, 1.08 V, 0 C, res and cap bcs | 21.26 | 32.9 | 0.454 | yes | yes | yes | 5.83 | 6.0 | met |

## 2 Findings

Every block worked and every row held at every crossing, so no block was mended and no case was
added as a row. The latest trip of the single active cell, 6.95 us into the 8 us race, is at ss
1.32 V 70 C. Hot crossings are the slow ones for that case, because n U_T grows with temperature
while the ramp keeps its slope. The detector trip ranges from 0.21 V (ff, 70 C) to 0.45 V (ss,
0 C). The ramp slope, which the project row holds at tt only, stays between 18.8 and 21.3 mV/us.
