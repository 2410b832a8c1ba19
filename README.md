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

A ramp period is five cycles of the logic's 500 kHz clock: one cycle (2 us) of precharge, in which
the ramp returns to the replica level and the summing lines and latches reset, and four cycles
(8 us) of race. The logic reads the latches once, at the end of the race, so its outputs follow
the race start by 8 us whatever the winner's trip time. The logic raises none when only the
reference fired, and fault when nothing fired or a trim code ended at either end of its range.

The slowest decision is none. With every row off, the reference, at one and a half units, must
trip before the edge that reads the latches. It trips 6.61 to 7.68 us into the race at the five
corners, and at ss 1.32 V 70 C, a crossing of the specification's ranges, not within the race, so
the logic reads fault on an empty input there (sections 2 and 5). A single active cell against
seven empty columns and the empty reference trips 5.86 to 6.71 us into the race.

One column with its trim DAC is drawn by a Magic Tcl script from the kit's device generators
(layout/treslide_column.tcl), and its extracted netlist is the column of every whole-circuit
bench. A Python model (model/) predicts the crossing times and the error rate against margin from
block runs at each corner. The control logic is placed and routed by the kit's OpenROAD flow
(flow/). doc/datasheet.md is the datasheet.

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

The rows of the specification and of the project are below, with the figures of `.ci/run` on a
clean clone of commit 2127ce2, described below the table. "Extracted" means that the columns of
the bench are the drawn column's extracted netlist, with the other blocks as schematics.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| winner_typical: single correct winner, two-count margin, after calibration | at least 1 | 1 | tt | extracted column | met |
| winner: the same at every corner | at least 1 | 1 | all five corners | extracted column | met |
| calibration_periods: calibration done, ramp periods from enable | at most 40 | 6.67 periods | all five corners | extracted column | met |
| winner_delay_slow: valid high with the expected winner at the logic's pins, after the race start | at most 10 us | 7.99 us | ss (7.99 us at every corner) | extracted column | met |
| supply_current: average analog supply current, five active units a column | at most 2 uA | 0.972 uA | tt | extracted column | met |
| supply_current_1ua (stretch): the same row at 1 uA, which it sets on the analog current | at most 1 uA | 0.972 uA | tt | extracted column | met on the analog current |
| the IP's total current, analog and logic, against the stretch figure (not a row) | at most 1 uA | 1.584 uA (0.972 + 0.612) | tt | extracted column, routed logic | missed |
| column_rank_6_7: counts 6 and 7 ranked both ways after calibration | at least 1 | 1 | all five corners, signoff/treslide_column.toml | extracted column, schematic reference | met |
| rank_9_10_slow (stretch): counts 9 and 10 ranked both ways | at least 1 | 1 | ss | extracted column | met |
| trim_error_after: worst column threshold error after trim | at most 0.5 count | 0.195 count | tt, seed 13 of 16 | extracted column | met |
| trim_error_before (printed, no limit) | none | 0.284 count | tt, largest of 16 seeds, second ready-test race, bias settling | extracted column | printed |
| model_agreement: model trip at count 5 against the transistors | at most 5% | 1.78% | sf (model early) | model against an extracted column | met |
| model_agreement_one (project row): the same at count 1 | at most 5% | 1.50% | ff (model late) | model against an extracted column | met |
| logic_bench: failed checks of the logic bench | 0 | 0 of 139 checks | | RTL, Verilator | met |
| logic_reset: outputs unknown after reset | 0 | 0 (RTL and gate-level netlist) | | RTL and Yosys netlist on the kit's cells, Icarus | met |
| logic_setup_slack: worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 1,597.3 ns | | routed netlist | met |
| logic_hold_slack: worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.117 ns | | routed netlist | met |
| logic_route_violations | 0 | 0 | | routed netlist | met |
| logic_area (printed) | none | 7,069 um2, 476 cells | | routed netlist | printed |
| ramp_slope (project row): ramp slope, node loaded by nine sinks | 19 to 21 mV/us | 19.75 mV/us | tt | schematic | met |
| one_against_none (project row): one active cell beats seven empty columns and the empty reference | at least 1 | 1 | all five corners | extracted column | met |
| idle_none (project row): every row off, the logic reports none | at least 1 | 1 | all five corners | extracted column | met |
| none_margin (project row): every row off, the reference's trip ahead of the edge that reads the latches | at least 1.0 us | 0.32 us | fs (0.80 at tt, 0.81 at ss) | extracted column | unmet, pending |
| none_margin_hot (project row): the same at ss 1.32 V 70 C | at least 0.9 us | not measured: the reference did not trip within the idle race, fault read | ss 1.32 V 70 C | extracted column | unmet, pending |
| empty_pattern (project row): no active cell after calibration, logic reports none | at least 1 | 1 in every seed | tt, 16 seeds | extracted column | met |
| empty_ref_trip_sigma (project row, printed): sigma of the reference's trip in the trim bench's empty race | none | 0.221 us | tt, 16 seeds | extracted column | printed |
| unit_current (project row): unit source current from the model's block run | 9 to 11 nA | 10.06 to 10.15 nA | all five corners | schematic unit and bias | met |
| logic_current (project row, stretch): logic supply current at 500 kHz, routed, one decision per period | at most 1 uA | 0.612 uA | typical library | routed netlist | met |
| goal ip_supply_current_ua: supply_current plus logic_current | at most 2 uA | 1.584 uA | tt | | met |
| goal none_margin_hot_over_4p5_sigma_us: none_margin_hot less 4.5 times empty_ref_trip_sigma | at least 0 | no figure, none_margin_hot not measured | | | unmet, pending |

The latest `.ci/run` on a clean clone beside the shared documents, of commit 911bba2 (documents
changed since 2127ce2, benches not), took 72.4 minutes of wall time and gave every figure of the
table as above, against the specification's aim of 30 minutes for CI. Earlier runs are in the CPU
note (doc/failures/cpu_budget.md, section 7).

The run is `.ci/run` on a clean clone of commit 2127ce2, started 2026-12-26 at 02:52 UTC with an
empty HOME on the eight cores of this machine. It runs `signoff run` on signoff/treslide.toml (kind
models: the whole IP, the model, the logic and its flow) and signoff/treslide_column.toml (kind
analog: the drawn column) side by side, and exited 0. The verdict on signoff/treslide.toml was
SIGNOFF OPEN, with every locked row met and the three unmet items on signoff/pending (none_margin,
none_margin_hot and the goal on it), and on signoff/treslide_column.toml SIGNOFF PASS. Every planted
fault was caught. Corners are those of signoff/treslide.limits.toml: tt 1.20 V 27 C, ss 1.08 V 0 C,
ff 1.32 V 70 C, sf 1.08 V 0 C, fs 1.32 V 70 C.

In every whole-circuit bench (race, trim, column, rank) and in the model bench, the columns are the
drawn column's extracted netlist. The bias, ramp, inhibit, reference column and wiring stay
schematics with estimated wire loads. The extracted summing line is 27.5 fF against the 25 fF that
the schematic estimates (5.81 fF to vssa, 3.59 fF to vdda and 18.12 fF to signal nets, of which
the latch's rstb with 3.68 fF is the largest). These are the wiring capacitors on the sum net
of the netlist that `signoff extract signoff/treslide_column.toml treslide_column` writes, on
commit 245608f. The column's layout has not changed since.

The IP draws 1.584 uA at tt: 0.972 uA for the analog part (race bench) and 0.612 uA for the
logic (flow bench, typical library, of which 0.071 uA is leakage). At the fast library corner
(1.32 V, -40 C) the logic draws 0.743 uA. That library is cold, so the figure holds no hot
leakage, and the kit's only hot library (slow, 1.08 V, 125 C) was not run for power. The
specification's stretch row of 1 uA is written on the analog current and is met there, while the
IP's total misses 1 uA.

The benches print the figures below besides the rows, in the same run. The race bench's column
headed ss 1.32 V 70 C is its run for the row none_margin_hot, with the ss corner's passives.

| Figure | tt | ss | ff | sf | fs | ss 1.32 V 70 C |
|---|---|---|---|---|---|---|
| race: analog supply current, uA | 0.972 | 0.946 | 1.198 | 0.949 | 1.002 | 0.970 |
| race: winner output (valid with the winner at the logic's pins) after the race start, us | 7.989 | 7.989 | 7.991 | 7.989 | 7.989 | 7.989 |
| race: winning latch set after the race start, us | 2.84 | 2.84 | 2.71 | 2.77 | 2.98 | 3.32 |
| race: winner's lead over the runner-up's trip, us | 0.91 | 0.87 | 0.91 | 0.84 | 1.02 | 1.07 |
| race: highest summing line 50 ns before the race start (reset residual), mV | 0.21 | 0.27 | 0.21 | 0.26 | 0.20 | 0.21 |
| race: highest summing line in the 200 ns after rst falls (kick), mV | 54.2 | 48.9 | 58.7 | 49.0 | 58.8 | 59.1 |
| race: trim codes of the eight columns | all 10 | all 10 | all 11 | all 10 | all 10 | all 9 |
| race: vbp rise over the pattern race, mV | 1.28 | 1.40 | 1.92 | 1.55 | 1.09 | 1.52 |
| race, idle: the logic reads none | yes | yes | yes | yes | yes | no, fault |
| race, idle: the reference's trip after the race start (the none decision's time), us | 7.20 | 7.19 | 6.61 | 6.94 | 7.68 | not within the race |
| race, idle: the reference's trip ahead of the read edge (none_margin_us), us | 0.80 | 0.81 | 1.38 | 1.06 | 0.32 | none |
| race, idle: first empty column's trip after the reference's, us | 0.63 | 0.68 | 0.21 | 0.63 | none in the race | none in the race |
| race, one cell: column 3 trips after the race start, us | 6.27 | 6.22 | 5.86 | 6.02 | 6.71 | 7.41 |
| race, one cell: column 3's lead over the reference's trip, us | 0.76 | 0.78 | 0.81 | 0.75 | 0.81 | reference after the race |
| column (signoff/treslide_column.toml): vbp rise over the first race, mV | 6.52 | 6.01 | 7.16 | 6.09 | 7.17 | |
| column: ramp slope with the column's loads, mV/us | 21.0 | 20.6 | 21.6 | 21.3 | 20.3 | |
| column: trim code of column 0 | 9 | 10 | 11 | 10 | 10 | |
| model: detector trip of the extracted column at count 5 (mid-code), us | 3.45 | 3.46 | 3.23 | 3.34 | 3.65 | |
| model: the model's trip at count 5, us | 3.42 | 3.41 | 3.27 | 3.28 | 3.64 | |
| model: model against the column at count 5, % | -0.91 | -1.50 | +1.19 | -1.78 | -0.13 | |
| model: detector trip of the extracted column at count 1 (mid-code), us | 6.42 | 6.47 | 5.83 | 6.19 | 6.84 | |
| model: the model's trip at count 1, us | 6.40 | 6.41 | 5.91 | 6.14 | 6.86 | |
| model: model against the column at count 1, % | -0.36 | -0.95 | +1.50 | -0.77 | +0.33 | |
| model: count spacing, counts 5 to 6, extracted column alone, us | 0.506 | 0.481 | 0.508 | 0.464 | 0.567 | |
| model: count spacing, counts 5 to 6, model, us | 0.514 | 0.489 | 0.522 | 0.476 | 0.578 | |
| model: unit mismatch sigma, % | 2.04 | 2.23 | 1.78 | 2.23 | 1.78 | |
| model: unit source current, nA | 10.11 | 10.06 | 10.15 | 10.10 | 10.12 | |
| model: summing-line noise at the trip, mV rms (estimate) | 4.84 | 5.21 | 4.17 | 5.06 | 4.46 | |
| model: error rate of two columns at count 1, margin 0.5 count | 3.2e-5 | 8.4e-5 | 6.1e-3 | 9.2e-5 | 5.7e-6 | |
| model: the same at count 5 | 2.1e-8 | 9.9e-8 | 3.7e-6 | 1.2e-7 | 1.6e-9 | |
| model: the same at count 10 | 2.6e-4 | 6.0e-4 | 7.4e-5 | 6.1e-4 | 6.3e-5 | |
| model: none decision, any of eight empty columns, error rate (estimate) | 1.5e-4 | 4.6e-4 | 2.6e-2 | 5.1e-4 | 2.0e-5 | |
| model: one count against none, error rate (estimate) | 1.3e-4 | 3.2e-4 | 1.2e-4 | 3.4e-4 | 2.7e-5 | |

The winner delay is the rise of valid with the expected winner at the logic's pins. The logic reads
the latches once, at the fourth rising clock edge after the race start, so the delay is 8 us and a
clock-to-output delay at every corner, and the winning latch's own rise comes 2.7 to 3.0 us into
the race. The idle race is the first normal period (74.5 to 84.5 us), with every row off, ones in
the columns and zeros in the reference. Its reference, with one and a half units, is the slowest
line that must trip, and its trip is the none decision's time. It trips first at every corner and
the logic reads none, but at fs it trips 7.68 us into the race, 0.32 us ahead of the read edge
against the 1.0 us that none_margin asks, and at ss 1.32 V 70 C not within the race, so the logic
reads fault on an empty input there. The empty columns trip on leakage alone after the reference,
0.21 us after it at ff, and at fs only in the next period. The one-cell race drives row 0 alone
after one wordline pulse has rewritten it with a single one in column 3. Every other column is
empty, and the reference is empty with its half unit on.

The summing lines are read twice around the pattern race's start. The residual of the reset, 50 ns
before the race starts, is 0.20 to 0.27 mV. As rst falls, the latch's rstb couples into the line,
which peaks at 48.9 to 58.8 mV at the five corners within the 200 ns after the edge.
The kick stays more than 210 mV below the detector's trip at every corner (273 to 502 mV, model
bench).

In the 16 trim seeds the count spacing near count 5 was 0.37 to 0.51 us (0.43 us on average), and
the trim codes 6 to 13. After trim the mean error was +0.077 count with 127 of 128 columns positive
(doc/failures/trim_offset.md). In the empty race the reference tripped in every seed, 6.83 to
7.79 us into the race with a sigma of 0.221 us, and the logic reported none in every seed. Four
and a half times that sigma is 0.99 us, so the limit at the hot crossing rises from 0.9 to 0.99 us
through the goal on none_margin_hot. The model's column deck spaces counts 5 and 6 of the drawn
column, racing alone, by 0.464 to 0.567 us, and the model agrees within 2.6% at every corner, so
the trim bench's smaller spacing comes from the whole IP, where eight columns race on the shared
ramp and vbp. That difference has not been traced to a term. The bias settles 32.9 to 38.9 us
after boost at the nine crossings (bias bench, doc/crossings.md). The race bench prints no bias
figure.

`make lowend` was run once, on two mismatch seeds at fs, the fewest that `signoff sim` runs. Both
seeds read none in the idle race and winner 3 in the one-cell race, with none_margin_us of 0.443
and 0.627 us (doc/lowend.md).

The vbp rise is common to every column (doc/failures/vbp_kick.md). The column bench's seven
stand-in columns swing together, so its figure is the harder case, and the race bench's is the
IP's own.

### CPU time

Each ngspice run uses one thread. The CPU time of every bench in the run of 2127ce2, with its
timepoints and iterations, and the run history are in doc/failures/cpu_budget.md, sections 7 and
8. That run spent 6.4 CPU-hours of ngspice in its benches, and the row none_margin_hot adds one
race run (848 CPU-s) to the sign-off.

### Benches

| Bench | Deck or command | What it runs |
|---|---|---|
| race | bench/race.sp | whole IP and treslide_ctrl (d_cosim), supplies and ibias from 0 V, all-ones write, calibration, an idle decision with every row off, one decision at five units a column, one decision with a single active cell (one wordline pulse), the two-count-margin pattern and one decision |
| column | bench/column.sp | in signoff/treslide_column.toml only: column 0 and the reference with the ramp, bias, inhibit and logic, the ramp and vbp loaded as by seven more columns; calibration, 6 against 7 both ways |
| rank | bench/rank.sp | as column, 9 against 10 both ways |
| trim | bench/trim.sp | whole IP and logic on 16 fixed mismatch seeds: one mid-code race, calibration, five and six rows (count spacing), then a race with every row off |
| ramp | bench/ramp.sp | ramp block with nine sink gates on its node |
| model | model/bench.py | block runs of the unit, the sink's current and capacitances, the ramp (its simulated table, with the drawn column's race-start kick), the summing line, the leakage of the off rows, noise and four mismatch seeds; the model built from them; one extracted column at counts 5, 6 and 1 against the model's crossings |
| logic | tests/logic/run.sh | Verilator bench of treslide_ctrl around a behavioural column model, and the reset test on the RTL and on a Yosys netlist mapped to the kit's cells, in Icarus |
| flow | flow/flow.py | the kit's OpenROAD flow on treslide_ctrl at a 2 us clock, slow and fast corners with a 5% derate, and the power of the routed netlist with one decision per period at the typical and fast library corners |

bench/measure.py turns each deck's raw crossings into the figures of the rows, and adds each run's
CPU time, timepoints and rejected timepoints; tests/test_measure.py holds it to known answers, as
tests/test_model.py and tests/test_flow.py hold the model and the flow's report reading.
bench/latch.sp and bench/bias.sp are block benches used while designing and at the crossings
(mk/crossings.toml). They are not in the sign-off configuration. bench/ctrl_io.spice and the four
*_stimulus.spice files are typed out by bench/gen_ctrl_io.py and bench/gen_stimulus.py, and
`make test` checks that they match.

The planted faults are patches that signoff applies to a copy, each caught in the run.

| Fault | Patch | Slip | Caught by |
|---|---|---|---|
| ramp_cap_length | tests/cases/ramp_cap_length.patch | the ramp capacitor typed at 2.58 um instead of 25.8 um | ramp_slope |
| bias_diode_copy | tests/cases/bias_diode_copy.patch | one of the two diode copies of the bias left out | unit_current (model) |
| logic_tie_valid | tests/cases/logic_tie_valid.patch | valid raised for any fired column instead of exactly one | logic_bench |
| logic_reset_missing | tests/cases/logic_reset_missing.patch | the reset of start_pending left out | logic_reset (gate-level run) |
| column_layout_tie | tests/cases/column_layout_tie.patch | the column's substrate tap row typed with n-well tap layers | DRC (LU.b) |

## 3 Use

Two commands do everything, from a clone with the tools of the machine image installed.

| Command | What it does |
|---|---|
| `make signoff` | builds the d_cosim library, the generated netlists and the drawn column's GDS, then runs `signoff run` on every configuration in signoff/ (the main job) |
| `make test` | the project's own tests: the measurement scripts, the model and the flow's report reading against known answers, the generated netlists against their generators, the control logic's smoke test in Icarus and through d_cosim, and the logic bench and the reset tests on the RTL and the gate-level netlist |

The tests need ngspice 45 with its d_cosim shim for Verilator (the `src` folder of ngspice's
installed scripts, from which `ngspice vlnggen` builds the logic's library), Verilator, Icarus
Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). The sign-off needs Magic,
Netgen, KLayout and OpenROAD with the kit's OpenROAD flow scripts besides. `make test` installs
pytest with pip when it is missing, and `make plots` installs matplotlib the same way.

CI runs `.ci/run`, which checks that these tools are on the machine, installs pytest, runs `make
test`, runs `signoff run` on every configuration and prints signoff/pending.

`signoff` is the project's sign-off tool, installed on the machine and not part of this
repository. It runs the benches at the corners and mismatch seeds of
signoff/treslide.limits.toml and judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of what is not met or not built yet.

While designing, one bench at one corner is run with
`signoff sim signoff/treslide.toml BENCH --corner tt_1p20V_27C`.

`make plots` draws the datasheet's plots (doc/plots.py) from the run folders of the last
`signoff run` in build/signoff/treslide, and `make layout-plot` the column's layout.

`make crossings` runs the short benches of every block (ramp, bias, latch and column) and the race
bench at the crossings of the specification's ranges that the five sign-off corners leave out, from
mk/crossings.toml. It is not part of CI, and its last results are in doc/crossings.md.

`make lowend` runs the race bench on four fixed mismatch seeds at tt, fs 1.32 V 70 C and ff 1.32 V
70 C, from mk/lowend.toml, and bench/lowend.py prints each seed's idle and one-cell decisions, the
reference's margin to the read edge and the one-cell column's lead. It is not part of CI, and its
last results are in doc/lowend.md.

## 4 Notes on the tools

- ngspice's d_cosim shim for Verilator tests output bits with an int-wide shift, which loses
  output bits 31 and up (the logic has 55). mk/logic.mk builds the library from a copy of the shim
  with the shift widened, in a scratch folder outside the project (doc/failures/cosim_output_bits.md).
- The simulator options are set once, in the `[spice]` table of each configuration, and every
  deck sets num_threads=1. They are Gear integration at reltol 5e-4 with abstol 1e-15, trtol 1
  and chgtol 1e-17, which the latches need (doc/failures/latch_bench_chgtol.md). The trapezoidal
  rule was tried and dropped, because it stopped with "Timestep too small" at ss and fs
  (doc/failures/cpu_budget.md, attempt 8).
- Wherever an XSPICE device is present, ngspice cuts trtol to 1 for the whole circuit. `set
  xtrtol=7` restores the default and saves a third of the CPU time, but the logic in d_cosim then
  runs ahead of rejected analog steps ("XSPICE time is behind vtime") and the runs stop with
  "Timestep too small" at some corners, so trtol stays at 1. A digital clock source for the logic
  gave the same warning, so the clock stays an analog source read through an adc_bridge
  (doc/failures/cpu_budget.md).
- The logic's pins are driven and loaded by kit buffers (sg13g2_buf_1). Kit inverters behind
  inverting bridges saved a fifth of the column bench's CPU time, but two of the 16 trim seeds then
  stopped with "Timestep too small" just after a period edge, which the buffers pass.
- d_cosim starts the logic with rst_n already low, so the clock gates see no falling reset edge.
  Every gate is held open while rst_n is low, and the gated registers take their reset on the
  clock edges as well.
- The model bench's decks include the signoff netlist, which holds the extracted column alone, so
  the lone unit, the bias, the ramp and the inhibit come from the schematics in ip/.
- The platform's default clock buffer (sg13g2_buf_4) took a third of the logic's power at 1 MHz.
  flow/config.mk builds the clock tree from sg13g2_buf_1, which brought the logic's current from
  1.13 to 1.01 uA at 1 MHz (flow runs of 2026-12-25). At 500 kHz the routed logic draws
  0.612 uA, of which 0.071 uA is leakage (flow bench of the run of section 2). The clock tree and
  its 13 latency buffers take about 0.22 of the 0.73 uW (a per-instance power report of a flow run
  of 2026-12-25, not committed).
- The reset test runs on the RTL and on a Yosys netlist mapped to the kit's cells, simulated in
  Icarus with the kit's own cell models. RTL if statements take an unknown condition as false and
  hide a register without reset, which the gate-level run shows.
- In a configuration of kind analog, a library cell without a layout makes every row that its
  bench touches "met on the schematic", which fails. signoff/treslide_column.toml therefore lists
  the drawn column alone, with the schematics of its cell, trim and latch as its LVS netlist, and
  the bench includes the reference column, ramp, bias, inhibit and wires as its own fixture.

## 5 What remains

In the run of section 2 every locked row was met. signoff/treslide.toml gave SIGNOFF OPEN,
because the project rows none_margin and none_margin_hot and the goal on the latter are unmet and
stand in signoff/pending until the column's margins are resized. signoff/treslide_column.toml gave
SIGNOFF PASS. What is not met is below.

- The none decision comes late. With every row off the reference trips 7.68 us into the 8 us race
  at fs, 0.32 us ahead of the read edge against the 1.0 us of none_margin (0.80 us at tt and
  0.81 us at ss), and at ss 1.32 V 70 C it does not trip within the race, so the logic reads fault
  on an empty input there against the 0.9 us of none_margin_hot (doc/crossings.md,
  doc/failures/reference_late_hot.md). Over the trim bench's 16 mismatch seeds the reference's
  trip has a sigma of 0.221 us at tt, so the hot crossing needs 0.99 us, which the goal
  none_margin_hot_over_4p5_sigma_us holds (design review, rows E1, G2 and G3).
- The none and one-against-none decisions have too little margin for mismatch and leakage. The
  sink's gain error, the calibration rows' unit mismatch, the trim residual and the off switches'
  leakage (0.35 nA a switch at ff 1.32 V 70 C) together leave both decisions short of 4.5 sigma
  (design review, rows D3, D4, F4 and G1). The model puts the none decision, any of the eight
  empty columns against the reference, at 2.2 to 4.2 sigma of worst margin and at error rates of
  2.0e-5 (fs) to 2.6e-2 (ff), and one count against none at 3.0 to 3.7 sigma and 2.7e-5 to 3.4e-4
  (estimates, section 2). Between two columns at a margin of 0.5 count the model gives 6.1e-3 at
  count 1 at ff, where the off switches leak most, and up to 6.1e-4 at count 10, where the sink
  gain error is largest.
- The IP's total current at typical, 1.584 uA with its logic, misses the stretch figure of
  1 uA, which the specification's stretch row sets on the analog current alone (section 2).
- A sign-off takes 54.7 to 59.8 minutes on eight cores (56.8 to 64.3 minutes for the previous
  benches), against the specification's aim of 30 minutes for CI, and 9 and 16 of the 16 trim
  seeds took more than 1,000 CPU-s at tt in the two runs (doc/failures/cpu_budget.md).

The sign-off leaves the checks below out.

- Only the column is drawn. The bias, ramp, inhibit, reference column and the array's wiring are
  schematics with estimated loads, and the whole IP has no layout. The drawn column does not tile
  yet, and a reference drawn as the same tile must keep its own drv (design review, rows D10 and
  F2).
- On the drawn column the sign-off runs the kit's DRC deck, LVS and a capacitance-only
  extraction. The antenna and density rules are not run, the extracted netlist holds no wire
  resistance, and its row, column_rank_6_7, is judged at the five corners on identical devices,
  without mismatch.
- The specification asks for a script of the project's own that measures LU.b (every N+ area
  outside a well within 20 um of a substrate tie) and the wide-metal spacings. It is not written.
  The kit's DRC deck, which signoff runs on the drawn column, holds both rules, and a script of
  the project's own would judge again what that command checks (design review, row P4). The
  planted layout fault breaks LU.b by leaving no substrate tie at all, so the rule's 20 um bound
  is not tested on this layout (design review, row D12).
- The race bench's decisions run on identical devices, and the trim bench's mismatch seeds run at
  tt only. `make lowend` runs the idle and one-cell decisions on four fixed mismatch seeds at tt,
  fs 1.32 V 70 C and ff 1.32 V 70 C outside CI, and its full run waits for the column's new sizes
  (design review, row E5).
- The race bench runs with a largest step of 120 ns, because at 100 and 80 ns it stopped with
  "Timestep too small" at ss where the eight identical columns trip together in the idle race.
  At two of the nine crossings it still stops where identical empty columns trip together
  (doc/failures/idle_race_timestep.md, design review, row E3). Of the crossings only
  ss 1.32 V 70 C is in the sign-off, through none_margin_hot.
- The latch's reset line runs beside the summing line and couples 3.68 fF into it as the race
  starts. The race bench reads the kick at 48.9 to 58.8 mV at the five corners, against a reset
  residual of 0.20 to 0.27 mV (design review, rows D11 and E4).
- The specification leaves a row decoder, the write periphery and wider columns to a later
  release.

doc/design_review.rst gives the review's findings, the work that repairs each open one and the run
that covers each, and doc/datasheet.md the IP's characteristics from the run of section 2.
