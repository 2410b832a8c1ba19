# Crossings of the corners

The five sign-off corners pair slow devices with low supply and cold, and fast devices with high
supply and hot. The specification's ranges (1.08 to 1.32 V, 0 to 70 C) allow every other pairing,
and the passives can lie at the other end from the transistors. Each block's shortest bench was run
once at those crossings, outside CI, from mk/crossings.toml with the options of the sign-off (Gear,
reltol 5e-4, trtol 1). The column bench covers the drawn column's extracted netlist, the cell,
trim, reference column, ramp, bias and inhibit blocks together, with the logic through d_cosim. The
other blocks are schematics.

`make crossings` runs the ramp, bias, latch, column and race benches at the nine crossings. The
rows that mk/crossings.toml holds there, and the runs that last held them, are below. Every run
was made on 2026-12-25 with the drawn column's extracted netlist.

| Row | Bench | Last held by |
|---|---|---|
| latch_second_blocked | latch | the run of 245608f (section 1) |
| column_rank_6_7 | column | the run of 245608f (section 1), with the logic at 1 MHz |
| one_against_none | race (the column bench until 63b8b40) | the race bench of 63b8b40 (section 3), and before it the column bench of 245608f (section 1) |
| idle_none | race | the race bench of 63b8b40 (section 3) |

The ramp slope, bias settling and unit current have no row at the crossings and are printed
(section 1). Of the crossings, the sign-off itself runs only ss 1.32 V 70 C, where the row
none_margin_hot holds the none decision's margin to the read edge.

The runs of section 1 were made on the circuits and benches of commit 245608f, with
mk/crossings.toml as committed then: the ramp, bias and latch benches with `signoff sim
mk/crossings.toml ramp bias latch -j 2`, and the column bench with `signoff sim mk/crossings.toml
column -j 8`.

## 1 Results

Each row below is one crossing. The latch bench races two detectors 0.2 us apart on one inhibit
and must block the later one. The column bench calibrates, ranks counts 6 and 7 both ways and then
races one active cell against an empty reference with its half unit on. The bias bench gives the
time for vbp to come within 1% of its final current after boost (doc/failures/bias_ready.md).

| Crossing | Ramp slope (mV/us) | Bias ready (us) | Unit current (nA) | Latch trip (V) | Later column blocked | Trim code | Ranks 6 and 7 | One against none | One trips after (us) | vbp rise (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, 70 C | 19.30 | 38.9 | 10.19 | 0.388 | yes | 9 | yes | yes | 6.82 | 6.92 |
| ff, 1.08 V, 70 C | 19.32 | 38.8 | 10.20 | 0.212 | yes | 11 | yes | yes | 5.81 | 6.06 |
| ff, 1.32 V, 0 C | 20.03 | 33.2 | 10.20 | 0.286 | yes | 9 | yes | yes | 5.53 | 7.01 |
| tt, 1.08 V, 0 C | 20.03 | 33.1 | 10.15 | 0.364 | yes | 10 | yes | yes | 5.62 | 6.04 |
| tt, 1.08 V, 70 C | 18.97 | 38.7 | 10.18 | 0.292 | yes | 9 | yes | yes | 6.57 | 5.95 |
| tt, 1.32 V, 0 C | 20.15 | 33.3 | 10.18 | 0.365 | yes | 9 | yes | yes | 5.74 | 6.99 |
| tt, 1.32 V, 70 C | 19.12 | 38.9 | 10.21 | 0.294 | yes | 9 | yes | yes | 6.55 | 6.94 |
| ff, 1.32 V, 70 C, res and cap wcs | 18.78 | 38.9 | 10.23 | 0.213 | yes | 11 | yes | yes | 5.90 | 7.02 |
| ss, 1.08 V, 0 C, res and cap bcs | 21.26 | 32.9 | 10.14 | 0.454 | yes | 10 | yes | yes | 5.62 | 6.00 |

## 2 Findings

In these runs every block worked and every row held at every crossing, so no block was mended. The
latest trip of the single active cell, 6.82 us into the 8 us race, is at ss 1.32 V 70 C. Hot
crossings are the slow ones for that case, because n U_T grows with temperature while the ramp keeps
its slope. The detector trip ranges from 0.21 V (ff, 70 C) to 0.45 V (ss, 0 C). The ramp slope,
which the project row holds at tt only, stays between 18.8 and 21.3 mV/us, and the trim code of the
extracted column between 9 and 11, well inside the range of 0 to 15.

An earlier run of the same benches on 2026-12-25 left the column out of the crossings'
configuration, so its column bench simulated the schematic column, which lacks the summing-line
load that the drawn column carries in its extraction. Its trim codes were 0 to 4, and every row
held there as well. mk/crossings.toml now names the drawn column, as the sign-off does.

## 3 The race bench at the crossings

The race bench races one active cell in column 3 against seven calibrated empty columns and the
empty reference, and reads the idle case (every row off, ones in the columns, zeros in the
reference). mk/crossings.toml runs it for the rows one_against_none and idle_none, and the column
bench for column_rank_6_7 alone, so the one-cell columns of the table in section 1 are the column
bench's of commit 245608f. The race bench ran at the nine crossings with `signoff sim
mk/crossings.toml race -j 8`, on the benches and circuits as committed in 63b8b40 (largest step
120 ns). The reference's trip in the idle race is the none decision's time, read from the run's
raw trip times (doc/failures/reference_late_hot.md).

| Crossing | Pattern winner | Idle: none | Idle: reference trips after (us) | One against none | One trips after (us) | One's lead over the reference (us) | Trim code | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, 70 C | yes | no: nothing fired, fault | not within the race | yes | 7.10 | 0.87 | 10 | 0.959 |
| ff, 1.08 V, 70 C | yes | yes | 6.81 | yes | 6.04 | 0.84 | 11 | 1.136 |
| ff, 1.32 V, 0 C | yes | yes | 6.66 | yes | 5.75 | 0.70 | 10 | 0.991 |
| tt, 1.08 V, 0 C | yes | yes | 6.79 | yes | 5.90 | 0.72 | 10 | 0.950 |
| tt, 1.08 V, 70 C | yes | yes | 7.76 | yes | 6.80 | 0.84 | 10 | 0.959 |
| tt, 1.32 V, 0 C | stopped at 103.7 us | yes (read before the stop) | 6.88 | stopped | | | | |
| tt, 1.32 V, 70 C | yes | yes | 7.83 | yes | 6.84 | 0.84 | 10 | 0.988 |
| ff, 1.32 V, 70 C, res and cap wcs | yes | yes | 7.00 | yes | 6.18 | 0.87 | 11 | 1.200 |
| ss, 1.08 V, 0 C, res and cap bcs | stopped at 83.9 us | stopped | stopped | stopped | | | | |

Two findings stand. At ss 1.32 V 70 C the reference did not trip within the idle race, so nothing
fired and the logic raised fault instead of none. At tt 1.08 V 70 C and tt 1.32 V 70 C the
reference trips 7.76 and 7.83 us into the 8 us race, 0.24 and 0.17 us ahead of the read edge
(doc/failures/reference_late_hot.md). The sign-off row none_margin_hot holds that margin at
ss 1.32 V 70 C, and it is not met until the column's margins are resized (design review, row E1).
Two runs stopped with "Timestep too small" where identical empty columns trip together, in the
idle race and in the one-cell race, so the 120 ns step of the race bench holds the five sign-off
corners only (doc/failures/idle_race_timestep.md, design review, row E3).

The sign-off run of 2127ce2 (a clean-clone `.ci/run`, 2026-12-26, extracted column) reran the race
bench at ss 1.32 V 70 C as the row none_margin_hot, with the ss corner's wcs passives. The reference
again did not trip within the idle race, and the logic read fault. The one-cell race was read right,
with column 3 tripping 7.41 us into the race and the reference not within it. A `signoff sim` run of
the race bench at tt 1.32 V 70 C on 2127ce2 (extracted column, 2026-12-26) gave none_margin_us
0.170 us, as the race bench of 63b8b40 gave there (0.17 us).
