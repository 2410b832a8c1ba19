# treslide datasheet

treslide is an argmax read-out for a compute-in-memory array on IHP SG13G2. It ranks eight
binary-weight columns of ten rows in the time domain and reports the column with the largest
count, from a 1.08 to 1.32 V supply at 0 to 70 C, drawing 1.584 uA at typical: 0.972 uA for
its analog part and 0.612 uA for its control logic at 500 kHz with one decision per 10 us
period.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted layout. "The sign-off run" is `.ci/run` on a clean clone of commit 2127ce2, run
on 2026-12-26 in 54.7 minutes, which runs `signoff run` on signoff/treslide.toml and
signoff/treslide_column.toml. Every locked row was met. signoff/treslide.toml gave SIGNOFF OPEN,
with the unmet none margins of section 4 on signoff/pending, and signoff/treslide_column.toml gave
SIGNOFF PASS. In that run the race, trim, column, rank and model benches simulate the drawn and
extracted column. The bias, ramp, inhibit, reference column and wiring are schematics with
estimated wire loads.

## 1 Description

Each active cell (weight 1 and row input active) sources one 10 nA unit from a subthreshold pFET
onto its column's summing line. Each summing line is held low by an nFET sink whose gate follows a
shared ramp. The ramp starts at the gate voltage of a replica sink that carries twelve units and
falls at about 20 mV/us, so every sink current decays together by e-fold for each n U_T of ramp.
The column with the largest current overcomes its sink first. Its detector trips, its latch sets,
and a wired-OR inhibit stops the other latches.

A 4-bit binary-weighted trim DAC in each column spans about one count either way in eighth-count
steps. It is set at start-up by successive approximation against a reference column held at
mid-code. In normal operation the reference carries one and a half units, so it trips first only
when no column has an active cell. The logic then reports none, provided that the reference trips
within the race (section 4).

The blocks and their main nets are shown below. The analog blocks are hand-written SPICE
subcircuits in ip/, and the control logic is SystemVerilog in rtl/.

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
 treslide_ctrl (rtl/): pre, rst, cal, boost, half, xb0..9, trim0..31 ◄──────────────────┘
                       from win0..7, winref
```

## 2 Pins

The analog top level (subcircuit `treslide` in ip/treslide.spice) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply and ground, 1.08 to 1.32 V |
| ibias | input | reference current, 20 nA sunk from the pin; the pin is the unit gate line vbp |
| wl0..wl9 | input | row wordlines, high writes |
| bl0..bl8, blb0..blb8 | input | column bitlines (8 is the reference column), driven only during writes |
| xb0..xb9 | input | row inputs, low is active |
| pre | input | precharge, high: ramp tied to the replica, summing lines reset |
| rst | input | latch and inhibit reset, high during precharge |
| cal | input | calibration, high: only the reference drives the inhibit |
| boost | input | bias start-up pull-down, high for one clock cycle at the start of calibration |
| half | input | the reference's extra half unit, high in normal operation |
| trim0..trim31 | input | trim codes, four bits for each column, MSB first |
| win0..win7, winref | output | latched race outcome of the columns and the reference |

The control logic (module `treslide_ctrl` in rtl/treslide_ctrl.sv) drives the analog inputs and
has the pins below toward the system.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 500 kHz clock; one period is five cycles |
| rst_n | input | asynchronous reset, low active |
| cal_start | input | starts calibration on its rising edge (synchronised, ignored once calibrated); after a cal_fail only a new rising edge starts another |
| rank | input | test input: high keeps the reference's half unit off in normal operation |
| x_in[9:0] | input | row inputs, high is active, sampled on the last clock edge of a period for the next race |
| win[8:0] | input | win0..win7 and winref |
| cal_done | output | high once every trim code is set |
| cal_fail | output | high when calibration is still running after its 40th period (the reference never fired in two successive periods, or stopped firing in the search) |
| winner[2:0] | output | index of the winning column; it holds its last value and is read only while valid is high |
| valid | output | high when exactly one column fired and the reference did not |
| none | output | high when the reference fired and no column did (no active cell) |
| fault | output | high after a race in which nothing fired (a dead bias or ramp), and while any column's trim code is 0000 or 1111 after calibration (a column stuck on or off) |

winner, valid, none and the race part of fault change only at the end of a period in normal
operation. After a normal-mode race, valid, none and fault all low mean that at least one column
latched but no single column won. Either two or more columns latched (a tie), or the reference
latched together with one or more columns within the inhibit delay. winner then keeps the value of
the last valid decision. All three are also low in the first period after cal_done, before the
first read-out.

## 3 Operating conditions

The IP is specified and simulated over the conditions below.

| Parameter | Range |
|---|---|
| Supply vdda (and the logic's supply) | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Reference current into ibias | 20 nA sunk, source impedance of the bench 10 kOhm in series, 10 GOhm and 1 pF to ground |
| Clock | 500 kHz |
| Process corners signed off | tt 1.20 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 0 C, fs 1.32 V 70 C |

The resistor and capacitor corners of the kit are wcs at ss, bcs at ff and typical at tt, sf and
fs. The other pairings of supply, temperature and passives were run on the short benches and the
race bench once, outside the sign-off (doc/crossings.md).

## 4 Electrical characteristics

The table gives the figures of the sign-off run at the five corners. The race bench runs the whole
IP and the logic from 0 V: an all-ones write, calibration, a decision with every row off (idle),
one decision at five active units in every column, one decision with a single active cell in
column 3 against seven empty columns and the empty reference, and one decision on a pattern with a
two-count margin.

| Parameter | tt | ss | ff | sf | fs | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| Single correct winner, two-count margin | yes | yes | yes | yes | yes | | extracted column |
| Winner output (valid with the winner at the logic's pins) after the race start | 7.99 | 7.99 | 7.99 | 7.99 | 7.99 | us | extracted column |
| Winning latch set after the race start | 2.84 | 2.84 | 2.71 | 2.77 | 2.98 | us | extracted column |
| Winner's lead over the runner-up's trip | 0.91 | 0.87 | 0.91 | 0.84 | 1.02 | us | extracted column |
| Average supply current, analog, five active units a column | 0.972 | 0.946 | 1.198 | 0.949 | 1.002 | uA | extracted column |
| Calibration, periods from enable to cal_done | 6.67 | 6.67 | 6.67 | 6.67 | 6.67 | periods | extracted column |
| Trim codes after calibration (eight columns) | all 10 | all 10 | all 11 | all 10 | all 10 | | extracted column |
| One active cell against seven empty columns, trip after the race start | 6.27 | 6.22 | 5.86 | 6.02 | 6.71 | us | extracted column |
| One active cell: lead over the reference's trip | 0.76 | 0.78 | 0.81 | 0.75 | 0.81 | us | extracted column |
| Every row off: none read | yes | yes | yes | yes | yes | | extracted column |
| Every row off: the reference's trip after the race start (none decision) | 7.20 | 7.19 | 6.61 | 6.94 | 7.68 | us | extracted column |
| Every row off: the reference's trip ahead of the read edge (limit 1.0) | 0.80 | 0.81 | 1.38 | 1.06 | 0.32 | us | extracted column |
| Every row off: first empty column's trip after the reference's | 0.63 | 0.68 | 0.21 | 0.63 | after the race | us | extracted column |
| vbp rise in a race, whole IP | 1.28 | 1.40 | 1.92 | 1.55 | 1.09 | mV | extracted column |
| Summing lines 50 ns before the race start (reset residual), highest | 0.21 | 0.27 | 0.21 | 0.26 | 0.20 | mV | extracted column |
| Summing lines in the 200 ns after rst falls (rstb kick), highest | 54.2 | 48.9 | 58.7 | 49.0 | 58.8 | mV | extracted column |
| Counts 6 and 7 ranked both ways (column bench, signoff/treslide_column.toml) | yes | yes | yes | yes | yes | | extracted column |
| Ramp slope with the column's loads (column bench) | 21.0 | 20.6 | 21.6 | 21.3 | 20.3 | mV/us | extracted column |
| Unit source current | 10.11 | 10.06 | 10.15 | 10.10 | 10.12 | nA | schematic (model bench) |

Counts 9 and 10 are ranked both ways at ss (rank bench, extracted column), and the ramp block
alone falls at 19.75 mV/us at tt with nine sink gates on its node (ramp bench, schematic).

The none decision is the slowest. With every row off (the race bench's idle race, with ones in the
columns and zeros in the reference) the reference, at one and a half units, must trip before the
edge that reads the latches, the fourth rising clock edge after the race start. The table gives
its trip after the race start (idle_ref_trip_us) and its margin to that edge (none_margin_us) at
the five corners and at ss 1.32 V 70 C (row none_margin_hot) in the sign-off run, at tt 1.32 V
70 C in a `signoff sim` run of the race bench of 2127ce2, and at tt 1.08 V 70 C in the race
bench's run at the crossings (benches of 63b8b40, margin taken as 8.0 us less the trip), all with
the extracted column.

| Condition | Reference's trip (us) | Margin to the read edge (us) | Limit (us) | Logic reads |
|---|---|---|---|---|
| tt 1.20 V 27 C | 7.20 | 0.80 | at least 1.0 | none |
| ss 1.08 V 0 C | 7.19 | 0.81 | at least 1.0 | none |
| ff 1.32 V 70 C | 6.61 | 1.38 | at least 1.0 | none |
| sf 1.08 V 0 C | 6.94 | 1.06 | at least 1.0 | none |
| fs 1.32 V 70 C | 7.68 | 0.32 | at least 1.0 | none |
| tt 1.08 V 70 C, crossing | 7.76 | 0.24 | | none |
| tt 1.32 V 70 C, crossing | 7.83 | 0.17 | | none |
| ss 1.32 V 70 C, crossing | no trip within the race | none | at least 0.99 (0.9, raised to 4.5 sigma) | fault |

At the other crossings the reference trips 6.66 to 7.00 us into the race (race bench at the
crossings, benches of 63b8b40), and the race bench stops at ss 1.08 V 0 C with bcs passives before
the idle race ends (section 9). The limits are the project rows none_margin (five corners) and
none_margin_hot (ss 1.32 V 70 C, the crossing where the reference trips latest). Neither is met,
and at ss 1.32 V 70 C the logic reads fault on an empty input (design review, row E1). On a die the
trip also moves with the mismatch of the reference and of the ramp. Over the trim bench's 16 seeds
at tt the reference's trip in the empty race lies between 6.83 and 7.79 us with a sigma of
0.221 us (empty_ref_trip_sigma), so 4.5 sigma is 0.99 us, and a goal of the sign-off raises the
limit at the hot crossing from 0.9 to that figure. `make lowend` reads the margin on mismatch seeds
(doc/lowend.md). Two seeds at fs gave 0.443 and 0.627 us, with both decisions right.

The sign-off run's trim bench runs the whole IP on 16 fixed mismatch seeds at tt. The threshold
error is the difference between a column's and the reference's detector trip at the calibration
count, in units of the count spacing.

| Parameter | Value | Netlist |
|---|---|---|
| Worst threshold error after trim, 16 seeds | 0.195 count (limit 0.5) | extracted column |
| Mean error after trim | +0.077 count, 127 of 128 columns positive | extracted column |
| Worst threshold error before trim (mid-code), read in the second race of the ready test while vbp still settles after boost, per seed | 0.110 to 0.284 count; the final codes (next row) show offsets of up to 5/8 count from mid-code | extracted column |
| Trim codes | 6 to 13 | extracted column |
| Count spacing near count 5 | 0.37 to 0.51 us | extracted column |
| Empty array after calibration reported as none | 16 of 16 seeds | extracted column |
| Reference's trip in the empty race, after the race start | 6.83 to 7.79 us, sigma 0.221 us | extracted column |

The error after trim is positive because the search keeps the highest code at which a column still
loses to the reference, so every column ends 0 to 1 LSB weaker (doc/failures/trim_offset.md).

![Threshold error over the 16 seeds](datasheet_trim.png)

The supply current is the average over one decision period after calibration. The logic's current
comes from the routed netlist at 500 kHz, with the activity of one decision per period, at the
typical library corner (section 6): 0.612 uA, of which 0.071 uA is leakage, and 0.743 uA at
the fast library corner (1.32 V, -40 C; cold, so without hot leakage; the kit's slow library at
125 C was not run for power). With the analog 0.972 uA the IP draws 1.584 uA at typical, against the
2 uA limit. The specification's stretch row of 1 uA is written on the analog current, which meets
it; the IP's total does not.

## 5 Calibration and timing

A period is five clock cycles of 2 us: one of precharge (pre and rst high) and an 8 us race. The
logic reads win once, at the period's last edge, and sets the row inputs and trim codes of the next
period at its start. A latch sets at an analog time with no relation to the clock, so a read at an
earlier edge could catch it inside a flop's setup window. The outputs therefore follow the race
start by 8 us and a clock-to-output delay, whatever the winner's trip time.

| Phase | Cycles | What happens |
|---|---|---|
| Precharge | 0 | ramp tied to the replica gate, summing lines, latches and inhibit reset, rows and trim codes switch |
| Race | 1 to 4 | ramp falls about 160 mV, the first column to trip sets its latch and the inhibit |
| Read-out | end of 4 | winner, valid, none and fault loaded from win |

Calibration starts on a rising edge of cal_start. The logic pulses boost and runs races at
mid-code with calibration rows (rows 0 to 4 active) until winref has fired in two successive
periods. This ready test shows that the reference fires within the race, not that the bias has
settled: the bias bench gives 32.9 to 38.9 us from boost until the unit current
is within 1% of its final value. In the race bench at tt the reference fired in the first two
calibration races, and vbp at their starts was 200 and 54 mV from its level at the end of
calibration (race bench of commit 63b8b40, tt, extracted column). The logic then runs one race for each trim
bit from the MSB. Every column starts from its code with the bit under test set, and a column that
beat the reference clears the bit. A race in which the reference did not fire is repeated.
Before cal_start, rows 0 to 4 of every column and of the reference column must hold ones. After
cal_done, every cell of the reference column must hold zero: each one left there adds a unit to the
reference whenever its row is active, so the reference can trip first and the logic report none
where a column should win.

One saturating watchdog counts every calibration period, ready test and search alike, against the
specification's limit of 40. Each period's race is decided first, so a search that ends in the
40th period completes with cal_done, and cal_fail is raised only if calibration is still running
after the 40th period. The count starts at the period start at which cal rises. A rising edge of
cal_start in phases 0 to 2 starts calibration at the next period start, and one in phases 3 or 4
at the one after, 2 to 7 clock cycles (4 to 14 us) after the edge. cal_fail therefore follows the
rising edge of cal_start by 404 to 414 us.

| Figure | Value | Source |
|---|---|---|
| Calibration, periods from enable to cal_done | 6.67 at every corner | race bench, extracted column, five corners |
| Bias ready after boost (unit current within 1%) | 32.9 to 38.9 us | bias bench, schematic, nine crossings (doc/crossings.md) |
| Winner output (valid with the winner at the logic's pins) after the race start | 7.99 us at every corner | race bench, extracted column, five corners (limit 10 us at ss) |
| Winning latch set after the race start | 2.71 to 2.98 us | race bench, extracted column, five corners |
| One active cell against seven empty columns, trip after the race start | 5.86 to 6.71 us | race bench, extracted column, five corners |
| Every row off, the reference's trip after the race start (the none decision) | 6.61 to 7.68 us, none within the race at ss 1.32 V 70 C | race bench, extracted column, five corners and ss 1.32 V 70 C (section 4) |
| Every row off, the reference's trip ahead of the read edge | 0.32 to 1.38 us (limit 1.0 us), none at ss 1.32 V 70 C | race bench, extracted column, five corners and ss 1.32 V 70 C (section 4) |

![One race at tt](datasheet_race.png)

The plot shows one race of the model bench's column run at tt: the ramp, the summing line of the
extracted column at count 5 and its detector output, with the detector trip and the model's
prediction.

## 6 Logic

Only the period counter (three phase bits and the precharge flop) is clocked in every cycle in
normal operation. The other registers sit behind four latch-based clock gates of the kit
(sg13g2_lgcp_1), each open only in the cycles in which its group loads.

| Register group | Bits | Clock | Loads |
|---|---|---|---|
| phase, precharge | 4 | clk | every cycle |
| start_sync, start_pending, boost | 5 | request gate | until calibration is done |
| code (trim), sar, cal, cal_done, cal_fail, trial_bit, elapsed (watchdog), ref_seen | 45 | calibration gate | at the end of each calibration period |
| xb, half | 11 | period gate | at every period end |
| valid, none, winner, dead race (fault) | 6 | read-out gate | at every period end after calibration |

The logic was checked by the runs below.

| Check | Result | Run |
|---|---|---|
| Verilator bench around a behavioural column model (calibration to the codes that known offsets ask for, the ready test and its repeat, read-out, the reference alone (none), nothing fired (fault), a column stuck on and one stuck off (fault with cal_done), the watchdog with the reference firing in search race 30 only (cal_fail at 40 periods), a search ending in calibration period 40 (cal_done) and one left open after it (cal_fail), a tie, a column latched together with the reference, the reference with two columns, cal_start held high through a cal_fail, reset in a race) | 139 checks, 0 failed | logic bench, sign-off run |
| Icarus reset test on the RTL, outputs sampled after reset | 2,071 samples, 0 unknown | logic bench, sign-off run |
| The same reset test on a Yosys netlist mapped to the kit's cells, with the kit's cell models; its outputs must repeat the RTL's sample by sample | 2,071 samples, 0 unknown, no difference | logic bench, sign-off run |
| The reset test on a copy with start_pending's reset left out (planted fault logic_reset_missing) | caught by logic_reset: 0 unknown outputs on the RTL, 53 on the gates | fault run of the sign-off run |
| The bench on a copy that raises valid for any fired column (planted fault logic_tie_valid) | caught by logic_bench: 1 failed check | fault run of the sign-off run |
| Whole IP through ngspice's d_cosim | every race row met | race, trim, column and rank benches |

Four changes to the logic (valid for any single column even beside the reference, none whenever
the reference fired, winner loaded beside the reference, and a start on the level of cal_start
rather than its edge) passed the bench's earlier 127 checks and each fail the 139 checks above
(doc/failures/logic_bench_marginal_races.md).

The kit's OpenROAD flow (flow/flow.py) places and routes treslide_ctrl and times it at the slow
(1.08 V 125 C) and fast (1.32 V -40 C) library corners with a 5% derate.

| Figure | Value |
|---|---|
| Clock period | 2 us (500 kHz) |
| Setup slack, worst corner | 1,597.3 ns |
| Hold slack, worst corner | 0.117 ns |
| Routing and DRC violations | 0 |
| Core area of the cells | 7,069 um2 (476 cells) |
| Supply current, typical, one decision per period | 0.612 uA (the project's stretch limit of 1 uA is met) |
| of it, leakage | 0.071 uA |
| Supply current, fast library corner | 0.743 uA |

## 7 Model

The Python model (model/treslide_model.py) predicts each column's detector trip from its count and
trim code, and the error rate against the margin between the two highest columns after trim. Its
parameters come from block runs that the model bench makes at each corner: the unit current and its
mismatch, the sink's current and its drain and gate capacitances over a grid of gate and drain
voltages (model/decks/sink.sp), the ramp as the simulated table of a deck with the drawn column and
eight stand-in sinks on the ramp, the summing-line capacitance and detector trip, the leakage of an
off row against the line voltage, the latch and inhibit delays, the vbp excursion in a race, and the
summing-line noise. The noise is an estimate from .noise at the operating point, because ngspice has
no periodic noise analysis. The figures below are the model bench's in the sign-off run; the
crossings of the extracted column come from the bench's own column deck, in which the drawn column
races alone at counts 5, 6 and 1, at mid-code.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Trip at count 5, extracted column, us | 3.45 | 3.46 | 3.23 | 3.34 | 3.65 |
| Trip at count 5, model, us | 3.42 | 3.41 | 3.27 | 3.28 | 3.64 |
| Model against transistors at count 5, % (limit 5 either way) | -0.91 | -1.50 | +1.19 | -1.78 | -0.13 |
| Trip at count 1, extracted column, us | 6.42 | 6.47 | 5.83 | 6.19 | 6.84 |
| Trip at count 1, model, us | 6.40 | 6.41 | 5.91 | 6.14 | 6.86 |
| Model against transistors at count 1, % (limit 5 either way) | -0.36 | -0.95 | +1.50 | -0.77 | +0.33 |
| Unit source current, nA | 10.11 | 10.06 | 10.15 | 10.10 | 10.12 |
| Unit mismatch sigma, % | 2.04 | 2.23 | 1.78 | 2.23 | 1.78 |
| Sink mismatch sigma, % | 1.56 | 1.68 | 1.38 | 1.69 | 1.38 |
| Ramp slope of the model's ramp deck, mV/us | 18.84 | 18.68 | 19.29 | 19.32 | 18.08 |
| Summing-line capacitance from its charging rate, devices included, fF | 32.0 | 32.1 | 32.5 | 32.0 | 32.4 |
| Detector trip, mV | 392 | 502 | 273 | 458 | 314 |
| Latch delay after the detector, ns | 0.61 | 1.09 | 0.40 | 0.84 | 0.51 |
| Inhibit delay, ns | 1.11 | 1.93 | 0.76 | 1.53 | 0.91 |
| vbp excursion in a race, mV | 5.37 | 4.91 | 5.78 | 4.97 | 5.31 |
| Leakage of an off row holding a one (one off switch), nA | 2.0e-3 | 2.2e-5 | 3.5e-1 | 2.1e-3 | 4.9e-3 |
| Summing-line noise at the trip, mV rms (estimate) | 4.84 | 5.21 | 4.17 | 5.06 | 4.46 |
| Noise as timing jitter, counts rms (estimate) | 0.019 | 0.018 | 0.022 | 0.019 | 0.019 |
| Count spacing at count 5, mid-code (8), us | 0.514 | 0.489 | 0.522 | 0.476 | 0.578 |
| Count spacing at count 5, code 10, us | 0.509 | 0.484 | 0.512 | 0.471 | 0.569 |
| Error rate of two columns at count 5, margin 0.25 count | 2.9e-3 | 4.3e-3 | 6.3e-2 | 4.6e-3 | 1.7e-3 |
| Error rate of two columns at count 5, margin 0.5 count | 2.1e-8 | 9.9e-8 | 3.7e-6 | 1.2e-7 | 1.6e-9 |
| Error rate of two columns at count 5, margin 1 count | 8.8e-26 | 3.5e-23 | 6.4e-24 | 5.6e-23 | 3.2e-30 |

In the race the sink sits in triode or moderate inversion, and its drain capacitance (up to 71 fF
at tt) exceeds the summing line's own. As the ramp falls, its gate draws charge out of the line
through that capacitance, which the model carries from the sink grid. The design review's
check with the simulated ramp in place of the fitted line and without that charge read the model's
trip at count 5 4.4% early at tt.

The count spacing is the difference between the trips at counts 5 and 6. The model bench races
the drawn column alone at count 6 as well, so its own spacing stands beside the model's in the
table below. The model agrees with the lone column within 2.6% at every corner. The trim bench
measures 0.37 to 0.51 us over its 16 seeds, 0.43 us on average at tt (whole IP, five and six rows
after calibration, every column racing at once, trim codes 6 to 13), a sixth below both. Across
codes 6 to 13 the model's spacing at tt moves only from 0.518 to 0.498 us, so the codes do not
explain it, and the difference lies in the whole IP, where eight columns and the reference race on
the shared ramp and vbp. It has not been traced to a term by a run. The model turns the noise's
timing jitter into counts through its own spacing, so if the trim bench's spacing is the IP's, the
noise term of the error rate is a sixth too small. The mismatch and leakage terms are in units and
do not depend on it.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Trip at count 6, extracted column, us | 2.94 | 2.98 | 2.72 | 2.88 | 3.08 |
| Trip at count 6, model, us | 2.90 | 2.92 | 2.75 | 2.81 | 3.06 |
| Count spacing, counts 5 to 6, extracted column alone, us | 0.506 | 0.481 | 0.508 | 0.464 | 0.567 |
| Count spacing, counts 5 to 6, model, us | 0.514 | 0.489 | 0.522 | 0.476 | 0.578 |
| Model against the column's spacing, % | +1.66 | +1.66 | +2.58 | +2.57 | +1.98 |

The error rate is the probability that the runner-up trips first, or within the inhibit delay of
the top column. Each column keeps the unit mismatch of the rows in which its race differs from the
calibration rows, a trim residual of 0 to 1 LSB, and the noise of its last calibration race and of
the race itself. A column at count N reads (N + 1) + (N - 5)(ln s_ref - ln s) units after
calibration, where s and s_ref are its sink's and the reference's currents, so between two columns
the sink mismatch enters as a gain error of |N - 5| root 2 sigma(sink) units, which cancels only at
the calibration count. The worst weight pattern adds the off-row leakage, (10 - N)(leak_one -
leak_two) in the runner-up's favour, where the runner-up holds ones on the rows that are off (one
off switch each) and the top column zeros (two in series). The table gives the rate at a margin of
0.5 count at counts 1, 5 and 10, with the two terms that the count brings. The count-5 rates of
the table above include the leakage term.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Count 1: sink gain term, units | 0.088 | 0.095 | 0.078 | 0.095 | 0.078 |
| Count 1: worst pattern's leakage, units | 0.001 | 0.000 | 0.210 | 0.001 | 0.003 |
| Count 1: error rate at 0.5 count | 3.2e-5 | 8.4e-5 | 6.1e-3 | 9.2e-5 | 5.7e-6 |
| Count 5: worst pattern's leakage, units | 0.001 | 0.000 | 0.116 | 0.001 | 0.002 |
| Count 5: error rate at 0.5 count | 2.1e-8 | 9.9e-8 | 3.7e-6 | 1.2e-7 | 1.6e-9 |
| Count 10: sink gain term, units | 0.110 | 0.119 | 0.098 | 0.119 | 0.097 |
| Count 10: error rate at 0.5 count | 2.6e-4 | 6.0e-4 | 7.4e-5 | 6.1e-4 | 6.3e-5 |

The rate is highest at count 1 at ff, where the off switches leak most (0.35 nA each), and at
count 10 at ss and sf, where the gain term is largest.

The none and one-against-none rates are estimates of the model, for the decisions of an empty array
and of a single active cell against an empty array. In normal mode the reference holds zeros and
reads its mid-code trim and its half unit, 1.5 units. The none rate is the chance that any of the
eight empty columns comes within the inhibit delay of the reference. The reference's own terms
(its sink, the unit mismatch of its five calibration rows and its noise) are shared by all eight
comparisons, and the columns' own terms are independent, so the rate is 1 - (1 - p)^8 averaged over
the reference's deviation. Its worst pattern has every row off, with the empty columns holding ones
and the reference zeros. One against none is a column with one active cell and zeros elsewhere
against the reference, whose active row is on over its zero, so the leakage shifts the column's
margin by one off switch's current. The other terms are the sink gain error at count 0 or 1, the
unit mismatch of the calibration rows, the trim residual of 0 to 1 LSB and the noise of the last
calibration race and of the decision race.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Sink gain, sigma(ln r), % | 2.20 | 2.38 | 1.95 | 2.39 | 1.95 |
| none: sigma of the decision, units | 0.132 | 0.142 | 0.119 | 0.142 | 0.118 |
| none: leakage of the worst pattern, units | 0.001 | 0.000 | 0.233 | 0.001 | 0.003 |
| none: worst margin, units | 0.498 | 0.499 | 0.267 | 0.498 | 0.496 |
| none: worst margin in sigma | 3.78 | 3.52 | 2.24 | 3.50 | 4.22 |
| none: one empty column, error rate (estimate) | 1.9e-5 | 6.0e-5 | 4.0e-3 | 6.6e-5 | 2.5e-6 |
| none: any of eight empty columns, error rate (estimate) | 1.5e-4 | 4.6e-4 | 2.6e-2 | 5.1e-4 | 2.0e-5 |
| one against none: sigma of the decision, units | 0.114 | 0.123 | 0.104 | 0.123 | 0.102 |
| one against none: worst margin, units | 0.374 | 0.373 | 0.340 | 0.374 | 0.374 |
| one against none: worst margin in sigma | 3.27 | 3.04 | 3.28 | 3.03 | 3.65 |
| one against none: error rate (estimate) | 1.3e-4 | 3.2e-4 | 1.2e-4 | 3.4e-4 | 2.7e-5 |

The model of the previous release took one empty column and a reference holding ones. Its none
rate at tt, 1.9e-5, was the one-column figure above, an eighth of the rate over eight columns, and
its one-against-none rate at ff, 3.9e-2, took the leakage of ten reference cells holding ones. Both
decisions stand on the reference's half unit, and neither reaches 4.5 sigma at any corner. The
race bench reads both decisions at the five corners without mismatch (section 4), the trim bench
reads the empty array on 16 mismatch seeds at tt, and `make lowend` runs both decisions on fixed
mismatch seeds at tt, fs 1.32 V 70 C and ff 1.32 V 70 C, outside the sign-off (doc/lowend.md).

The plot below gives the rate of two columns against their margin at counts 1, 5 and 10, at tt and
at ff, from the model rebuilt on the block results of the sign-off run.

![Error rate against margin](datasheet_error_rate.png)

## 8 Layout

One column with its trim DAC (ten cells, the trim DAC, the sink, the summing-line reset and the
latch) is drawn by layout/treslide_column.tcl from the kit's device generators. It passes the
kit's DRC deck and LVS, and its extracted netlist is the column of every whole-circuit bench.

| Figure | Value |
|---|---|
| Area | 2,805 um2 |
| Summing-line capacitance, extracted | 27.5 fF (5.81 fF to vssa, 3.59 fF to vdda, 18.12 fF to signal nets), against the 25 fF estimate of the schematic |

![Drawn column](treslide_column_layout.png)

## 9 Not verified

The limits below are not met in the design as it stands.

- The none decision comes late. The reference trips 0.32 us ahead of the read edge at fs, 0.80 us
  at tt and 0.81 us at ss, against the 1.0 us of none_margin, and not within the race at ss
  1.32 V 70 C against the 0.99 us that none_margin_hot and its goal ask, where the logic reads
  fault on an empty input (section 4, design review, rows E1 and G2).
- The sink's gain error, the calibration rows' unit mismatch, the trim residual and the off
  switches' leakage leave the none and one-against-none decisions short of 4.5 sigma. The model
  gives 2.2 to 4.2 sigma for none and 3.0 to 3.7 sigma for one against none (section 7, design
  review, rows D3, D4, F4 and G1).

The checks below are left out of the sign-off.

- Only the column is drawn. The bias, ramp, inhibit, reference column and the array's wiring are
  schematics with estimated loads, and no layout of the whole IP exists.
- On the drawn column the sign-off runs the kit's DRC deck, LVS and a capacitance-only extraction.
  The antenna and density rules are not run, the extracted netlist holds no wire resistance, and
  the column's row (column_rank_6_7) is judged at the five corners on identical devices, without
  mismatch.
- The specification's own script for LU.b and the wide-metal spacings is not written. The kit's
  DRC deck, which the drawn column passes, holds both rules, and a script of the project's own
  would judge again what that deck judges (design review, row P4). The planted layout fault
  breaks LU.b by leaving no substrate tie at all, so the rule's 20 um bound is not tested on this
  layout (design review, row D12).
- Noise is an estimate from .noise, not a transient or periodic noise run.
- The trim row is judged on 16 mismatch seeds at tt only. The race bench's decisions run on
  identical devices. `make lowend` runs the idle and one-cell decisions on four mismatch seeds at
  tt, fs 1.32 V 70 C and ff 1.32 V 70 C outside the sign-off, and has been run on two seeds at fs
  only (doc/lowend.md).
- The crossings of supply, temperature and passives were run once, outside the sign-off, on the
  short benches and the race bench (doc/crossings.md). Of the crossings only ss 1.32 V 70 C is in
  the sign-off, through none_margin_hot.
- The race bench runs with a largest step of 120 ns. At 100 and 80 ns it stopped with "Timestep
  too small" at ss in the idle race, where the eight identical columns trip together, and with
  120 ns it still stops at ss 1.08 V 0 C with bcs passives and at tt 1.32 V 0 C
  (doc/failures/idle_race_timestep.md, design review, row E3).
- The logic's current is a power report of the routed netlist, not a transistor simulation. The
  transistor benches run the RTL through d_cosim, and the routed netlist was simulated in Icarus
  only to give the power report its activity.
- Counts 9 and 10 are ranked at ss only (stretch row).
- The latch's reset line runs beside the summing line and couples 3.68 fF into it as the race
  starts, the largest signal coupling on the extracted line. The summing lines peak at 48.9 to
  58.8 mV in the 200 ns after rst falls, against a reset residual of 0.20 to 0.27 mV 50 ns before
  the race starts (section 4, design review, rows D11 and E4). The kick's effect on the race is
  included in every whole-circuit bench but not isolated by a run.
