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

The figures below come from two runs of 2026-12-24, both on the schematic netlist; nothing is
drawn or extracted yet, and the Python model is not built yet. The race, column and rank figures
come from `.ci/run` on a clean clone of commit c30fbd4, which runs `signoff run
signoff/treslide.toml` with reltol=1e-4. That run was stopped once those benches had finished,
because its trim seeds put the whole run near CI's 120-minute limit. The committed configuration
has reltol=3e-4 instead, which moved no detector trip by more than 2.4 ns at the five corners
(doc/failures/cpu_budget.md), and the trim figures come from `signoff sim signoff/treslide.toml
trim --corner tt_1p20V_27C --samples 8` with it, seeds 1 to 8 of the 16. No whole `.ci/run` of the
committed configuration was completed in this session; its verdict is the one that CI gives.
All eight seeds completed, seeds 2 and 6 among them, which had stopped in earlier runs with
kit inverters at the logic's pins. Seeds 9 to 16 were not run with the committed configuration.
Corners are those of signoff/treslide.limits.toml: tt 1.20 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C,
sf 1.08 V 0 C, fs 1.32 V 70 C.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| winner_typical: single correct winner, two-count margin, after calibration, typical | at least 1 | 1 | tt | met, schematic |
| winner: the same at every corner | at least 1 | 1 | all five corners | met, schematic |
| calibration_periods: calibration done, ramp periods from enable | at most 40 | 6.67 periods | all five corners | met, schematic |
| winner_delay_slow: winner output after the race starts | at most 10 us | 2.80 us | ss | met, schematic |
| supply_current: average supply current, five active units a column | at most 2 uA | 0.908 uA | tt | met, schematic |
| supply_current_1ua (stretch) | at most 1 uA | 0.908 uA | tt | met, schematic |
| column_rank_6_7: counts 6 and 7 ranked both ways after calibration | at least 1 | 1 | all five corners | met on the schematic column only; the drawn column is pending |
| rank_9_10_slow (stretch): counts 9 and 10 ranked both ways | at least 1 | 1 | ss | met, schematic |
| trim_error_after: worst column threshold error after trim | at most 0.5 count | 0.122 count | tt, seed 8 of seeds 1 to 8 | met on seeds 1 to 8; all 16 are judged by CI |
| trim_error_before (printed, no limit) | none | 0.296 count | tt, seed 7 | printed, schematic |
| empty_pattern (project row): no active cell after calibration, logic reports none | at least 1 | 1 in each of seeds 1 to 8 | tt | met on seeds 1 to 8 |
| model_agreement, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations, logic_area | as locked | not measured | | not built yet, in signoff/pending |
| ramp_slope (project row): ramp slope, node loaded by nine sinks | 19 to 21 mV/us | 19.75 mV/us (ramp bench alone, `signoff sim ... ramp`, committed configuration) | tt | met, schematic |
| one_against_none (project row): one active cell after calibration beats an empty array | at least 1 | 1 | all five corners | met, schematic |

Figures that the benches print besides the rows, from the same run (schematic):

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| race: supply current, uA | 0.908 | 0.881 | 1.093 | 0.891 | 0.946 |
| race: winner delay after the race starts, us | 2.80 | 2.80 | 2.65 | 2.74 | 2.94 |
| race: winner's lead over the runner-up's trip, us | 0.93 | 0.89 | 0.91 | 0.86 | 1.04 |
| race: highest summing line at the fall of rst, mV | -2.39 | -0.73 | -0.62 | -0.72 | -3.48 |
| race: trim codes of the eight columns | all 7 | all 7 | all 9 | all 7 | all 7 |
| race: vbp rise over the pattern race, mV | 1.00 | 0.78 | 0.76 | 1.36 | 0.69 |
| column: one active cell trips after the race start (8 us race), us | 6.17 | 6.20 | 5.65 | 5.97 | 6.54 |
| column: vbp rise over the first race, mV | 6.51 | 5.91 | 6.96 | 6.00 | 7.00 |
| column: ramp slope with the column's loads, mV/us | 21.00 | 20.69 | 21.43 | 21.43 | 20.31 |
| column: trim code of column 0 | 7 | 7 | 9 | 7 | 7 |

The vbp rise is common to every column (doc/failures/vbp_kick.md). The column bench's seven
stand-in columns swing together, so its figure is the harder case; the race bench's is the IP's own.
In seeds 1 to 8 the count spacing near count 5 was 0.42 to 0.51 us, the mean error after trim
+0.062 count with 62 of 64 columns positive (doc/failures/trim_offset.md), and in the empty race
the reference tripped first in every seed while up to eight empty columns tripped after it.

### CPU time

Each ngspice run uses one thread; the CPU time is the process's own (bench/cpu_time.sh), taken
with eight runs sharing the eight cores. The table gives every bench of the run.

| Bench | Runs | CPU time, s | Timepoints | Rejected timepoints |
|---|---|---|---|---|
| race | tt, ss, ff, sf, fs | 1,801, 1,766, 1,774, 1,821, 1,759 | 42,772 to 45,190 | 8,432 to 8,990 |
| column | tt, ss, ff, sf, fs | 548, 593, 540, 612, 591 | 41,485 to 42,890 | 8,022 to 8,428 |
| rank | ss | 594 | 41,661 | 8,475 |
| trim | seeds 1 to 8, committed configuration | 1,560 to 1,721 | 40,959 to 44,777 | 9,999 to 11,249 |
| ramp | tt, committed configuration | 6.6 | 3,516 | 136 |

No whole run was timed: the run of c30fbd4 was stopped after 40 minutes, and from its CPU times a
whole run at reltol 1e-4 would have taken about 110 minutes. The levers tried, the
attempts with looser settings and why each was dropped are in doc/failures/cpu_budget.md. Both
CPU gates of the corners work, a trim seed at 1,000 CPU-s or less at tt and the whole `.ci/run`
within 60 minutes, are missed.

### Benches

| Bench | Deck | What it runs |
|---|---|---|
| race | bench/race.sp | whole IP and treslide_ctrl (d_cosim), supplies and ibias from 0 V, all-ones write, calibration, one decision at five units a column, the two-count-margin pattern, one decision |
| column | bench/column.sp | column 0 and the reference with the ramp, bias, inhibit and logic, the ramp and vbp loaded as by seven more columns; calibration, 6 against 7 both ways, then one active cell against an empty reference with its half unit on |
| rank | bench/rank.sp | as column, 9 against 10 both ways, then one against none |
| trim | bench/trim.sp | whole IP and logic on 16 fixed mismatch seeds: one mid-code race, calibration, five and six rows (count spacing), then a race with every row off |
| ramp | bench/ramp.sp | ramp block with nine sink gates on its node |

bench/measure.py turns each deck's raw crossings into the figures of the rows, and adds each run's
CPU time (bench/cpu_time.sh, because ngspice's rusage times are wall-clock), timepoints and
rejected timepoints; tests/test_measure.py holds it to known answers. bench/latch.sp and
bench/bias.sp are block benches used while designing and at the crossings (mk/crossings.toml).
They are not in the sign-off configuration.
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
- The logic's pins are driven and loaded by kit buffers (sg13g2_buf_1). Kit inverters behind
  inverting bridges saved a fifth of the column bench's CPU time, but two of the 16 trim seeds then
  stopped with "Timestep too small" just after a period edge, which the buffers pass.

## 5 Not built yet

signoff/pending lists every row of the specification that is not met and every part that is not
built yet: the Python model, the logic's own bench, reset test and flow, the drawn and extracted
column with its configuration of kind analog, the four planted faults and the datasheet.
doc/design_review.rst gives the review's findings and the run that covers each.

