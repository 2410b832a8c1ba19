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

RESULTS_TABLE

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

## 4 Notes on the tools

- ngspice's d_cosim shim for Verilator tests output bits with an int-wide shift, which loses
  output bits 31 and up (the logic has 54). mk/logic.mk builds the library from a copy of the shim
  with the shift widened, in a scratch folder outside the project (doc/failures/cosim_output_bits.md).
- Every deck sets num_threads=1, reltol=1e-4, abstol=1e-15, chgtol=1e-17 and method=gear
  (doc/failures/latch_bench_chgtol.md gives the reason for chgtol).

## 5 Not built yet

signoff/pending lists every row of the specification that is not met and every part that is not
built yet: the Python model, the logic's own bench, reset test and flow, the drawn and extracted
column with its configuration of kind analog, the four planted faults and the datasheet.
doc/design_review.rst gives the review's findings and the run that covers each.

