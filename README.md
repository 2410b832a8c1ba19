# treslide

treslide is the argmax read-out of a compute-in-memory array on IHP SG13G2. It ranks eight
binary-weight columns of ten rows in the time domain and reports the column with the largest
count, drawing under 2 uA from a 1.08 to 1.32 V supply.

Each active cell (weight 1 and row input active) sources one 10 nA unit from a subthreshold pFET
onto its column's summing line. Every summing line is held low by an nFET sink whose gate follows
one shared ramp. The ramp starts at the gate voltage of a replica sink that carries twelve units and
falls at 20 mV/us, so every sink current decays together. The column with the largest current
overcomes its sink first, its detector trips and its latch sets, and a wired-OR inhibit stops every
other latch. A 4-bit trim DAC in each column is set at start-up by successive approximation against
a reference column held at mid-code.

A ramp period is ten cycles of the logic's 1 MHz clock: 2 us of precharge, in which the ramp
returns to the replica level and the summing lines and latches reset, and an 8 us race. The logic
reads the latches at the end of the race. A column with a single active cell against an empty
array, the slowest decision, trips 5.7 to 6.5 us into the race at the five corners (section 2).

## 1 Block diagram

The blocks and their main nets are shown below. Each block is one hand-written SPICE file in ip/.

```
 ibias ──► treslide_bias ──── vbp (unit gate) ────────────┬──────────────┬────────────┐
             boost                                        │              │            │
                                                          ▼              ▼            ▼
 pre ────► treslide_ramp ───── ramp ───────────► treslide_column ×8   treslide_refcol  │
           replica, 1 pF                          10 × treslide_cell   same blocks,    │
           discharge steered                      treslide_trim        trim at code 8, │
                                                  sink, reset on pre   half unit on    │
                                                  treslide_latch       half            │
                                                       │ win0..7            │ winref   │
 rst, cal ─► treslide_inhibit ── inh (wired-OR) ◄──────┴────────────────────┘          │
             precharge, keeper, drv = not cal                                           │
                                                                                        │
 treslide_ctrl (rtl/, SystemVerilog): pre, rst, cal, boost, half, xb0..9, trim0..31 ◄───┘
                                      from win0..7, winref
```

## 2 Results

All figures below come from one run: `.ci/run` on a clean clone of main on 2026-12-24, which ran
`signoff run signoff/treslide.toml` (verdict SIGNOFF OPEN, everything that failed is in
signoff/pending). Every figure is from the schematic netlist: nothing is drawn or extracted yet,
and the Python model is not built yet. Corners are those of signoff/treslide.limits.toml: tt 1.20 V
27 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 0 C, fs 1.32 V 70 C; trim runs 16 fixed mismatch
seeds at tt.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| winner_typical: single correct winner, two-count margin, after calibration, typical | at least 1 | 1 | tt | met, schematic |
| winner: the same at every corner | at least 1 | 1 | all five corners | met, schematic |
| calibration_periods: calibration done, ramp periods from enable | at most 40 | 6.67 periods | all five corners | met, schematic |
| winner_delay_slow: winner output after the race starts | at most 10 us | 2.85 us | ss | met, schematic |
| supply_current: average supply current, five active units a column | at most 2 uA | 0.956 uA | tt | met, schematic |
| supply_current_1ua (stretch) | at most 1 uA | 0.956 uA | tt | met, schematic |
| column_rank_6_7: counts 6 and 7 ranked both ways after calibration | at least 1 | 1 | all five corners | met on the schematic column only; the drawn column is pending |
| rank_9_10_slow (stretch): counts 9 and 10 ranked both ways | at least 1 | 1 | ss | met, schematic |
| trim_error_after: worst column threshold error after trim | at most 0.5 count | 0.161 count | tt, seed 13 of 16 | met, schematic |
| trim_error_before (printed, no limit) | none | 0.369 count (greatest of 16 seeds) | tt | printed, schematic |
| model_agreement, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations, logic_area | as locked | not measured | | not built yet, in signoff/pending |
| ramp_slope (project row): ramp slope, node loaded by nine sinks | 19 to 21 mV/us | 19.76 mV/us | tt | met, schematic |
| empty_pattern (project row): no active cell after calibration, logic reports none | at least 1 | 1 in all 16 seeds | tt | met, schematic |

Figures that the benches print besides the rows, from the same run (schematic):

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| race: supply current, uA | 0.956 | 0.931 | 1.150 | 0.942 | 0.988 |
| race: winner delay after the race starts, us | 2.86 | 2.85 | 2.71 | 2.79 | 3.00 |
| race: winner's lead over the runner-up's trip, us | 0.93 | 0.89 | 0.91 | 0.86 | 1.04 |
| race: highest summing line at the fall of rst, mV | 0.22 | 0.26 | -3.57 | -2.84 | 0.10 |
| race: trim codes of the eight columns | all 7 | all 7 | all 9 | all 7 | all 7 |
| race: bias_ready_us (marks the mode-change step, doc/failures/bias_ready.md) | 72.0 | 72.0 | 72.0 | 72.0 | 72.0 |
| column: ramp slope with the column's loads, mV/us | 21.05 | 20.74 | 21.50 | 21.61 | 20.07 |

Trim bench, 16 seeds at tt: count spacing near count 5 from 0.357 to 0.398 us (the plan assumed
0.22 us); in the empty race no column tripped in any seed, and the reference with its extra half
unit tripped before the end of the race in 8 of the 16 (doc/failures/empty_race_reference.md).

### CPU time

The same run took 1 h 22 min of wall time and 608 CPU-minutes (36,466 s user time, `/usr/bin/time
-v bash .ci/run`, eight cores, make test included); signoff's spec check took 4,916 s of it. Each
ngspice run uses one thread, and with eight runs on eight cores their wall times stand for their
CPU times: race at ss 1,532 s (25.5 min), race at the other corners 1,334 to 1,530 s, a trim seed
1,606 to 1,845 s, column and rank 362 to 387 s, ramp 5 s. The race bench at the slow corner passes
the 8 CPU-minute budget of the plan by a factor of 3.2 (a separate `/usr/bin/time signoff sim
signoff/treslide.toml race --corner ss_1p08V_0C` gave 24.8 CPU-minutes), and the whole run passes
CI's aim of 30 minutes by a factor of 2.7 (doc/failures/cpu_budget.md).

### Benches

| Bench | Deck | What it runs |
|---|---|---|
| race | bench/race.sp | whole IP and treslide_ctrl (d_cosim), supplies and ibias from 0 V, all-ones write, calibration, one decision at five units a column, the two-count-margin pattern, one decision |
| column | bench/column.sp | column 0 and the reference with the ramp, bias, inhibit and logic, the ramp loaded by seven more sinks; calibration, then 6 against 7 both ways |
| rank | bench/rank.sp | as column, 9 against 10 both ways |
| trim | bench/trim.sp | whole IP and logic on 16 fixed mismatch seeds: one mid-code race, calibration, five and six rows (count spacing), then a race with every row off |
| ramp | bench/ramp.sp | ramp block with nine sink gates on its node |

bench/measure.py turns each deck's raw crossings into the figures of the rows; tests/test_measure.py
holds it to known answers. bench/latch.sp and bench/bias.sp are block benches used while
designing. They are not in the sign-off configuration; the figures quoted from them in doc/failures
come from runs with a `[[bench]]` entry added to a scratch copy of signoff/treslide.toml.
bench/ctrl_io.spice and the four *_stimulus.spice files are typed out by bench/gen_ctrl_io.py and
bench/gen_stimulus.py, and `make test` checks that they match.

## 3 Use

Two commands do everything, from a clone with the tools of the machine image installed.

| Command | What it does |
|---|---|
| `make signoff` | builds the d_cosim library and the generated netlists, then runs `signoff run` on every configuration in signoff/ (the main job) |
| `make test` | the project's own tests: the measurement scripts against known answers, the generated netlists against their generators, and the control logic's smoke test in Icarus and through d_cosim |

CI runs `.ci/run`, which installs what the tests use, runs `make test`, runs `signoff run` on every
configuration and prints signoff/pending.

`signoff` is the project's sign-off tool, installed on the machine and not part of this
repository. It runs the benches at the corners and mismatch seeds of
signoff/treslide.limits.toml and judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of what is not met or not built yet.

While designing, one bench at one corner is run with
`signoff sim signoff/treslide.toml BENCH --corner tt_1p20V_27C`.

`make crossings` runs the short benches of every block (ramp, bias, latch and column) at the
crossings of the specification's ranges that the five sign-off corners leave out, from
mk/crossings.toml. It is not part of CI; its last results are in doc/crossings.md.

## 4 Notes on the tools

- ngspice's d_cosim shim for Verilator tests output bits with an int-wide shift, which loses
  output bits 31 and up (the logic has 54). mk/logic.mk builds the library from a copy of the shim
  with the shift widened, in a scratch folder outside the project (doc/failures/cosim_output_bits.md).
- The simulator options are set once, in the `[spice]` table of signoff/treslide.toml, and every
  deck sets num_threads=1. chgtol=1e-17 is needed by the latches
  (doc/failures/latch_bench_chgtol.md).
- Wherever an XSPICE device is present, ngspice cuts trtol to 1 for the whole circuit. `set
  xtrtol=7` restores the default and saves a third of the CPU time, but the logic in d_cosim then
  runs ahead of rejected analog steps ("XSPICE time is behind vtime") and the runs stop with
  "Timestep too small" at some corners, so trtol stays at 1. A digital clock source for the logic
  gave the same warning, so the clock stays an analog source read through an adc_bridge
  (doc/failures/cpu_budget.md).
- The logic's pins are driven and loaded by kit inverters (sg13g2_inv_1) behind inverting bridges.
  They have half the transistors of kit buffers and give the analog pins the same output stage.

## 5 Not built yet

signoff/pending lists every row of the specification that is not met and every part that is not
built yet: the Python model, the logic's own bench, reset test and flow, the drawn and extracted
column with its configuration of kind analog, the four planted faults and the datasheet.
doc/design_review.rst gives the review's findings and the run that covers each.

