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
