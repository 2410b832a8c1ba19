# Logic bench: races at the edges of the read-out and the watchdog

## 1 What failed

The logic bench of treslide_ctrl (Verilator, 127 checks) never ran a normal-mode race in which a
column latched together with the reference, and never held cal_start high through a cal_fail. Four
changes to the control logic, each applied alone to a copy of the project, passed all 127 checks
and both reset tests (`bash tests/logic/run.sh --require-pass`, exit status 0):

| Change | Effect on a column latched with the reference |
|---|---|
| `valid <= single` | valid read high |
| `none <= ref_fired` | none read high |
| `if (single) winner <= fired_index` | winner moves to the column |
| `start_seen = idle && start_sync[1]` | no effect, but a cal_start held high restarts calibration after a cal_fail |

The watchdog had a fault of its own that no case reached. It was tested before the race was
decided, so a search whose last bit fell in the 40th calibration period ended with cal_fail and
mid-codes instead of cal_done. This happens when the reference fires in calibration races 1 and 2
and then only in races 37 to 40.

## 2 Cause

The bench's column model sets the latches from the currents and a 5 ns inhibit delay. After
calibration every column carries 0.925 to 0.95 units of trim against the reference's 1.5 units
(1.0 with rank high), so a column and the reference never trip within 5 ns of each other, and
every read-out pattern had either one column ahead or none at all. Every calibration in the bench
was started by a pulse of three clock cycles, so the edge detection of the synchroniser was never
needed. The watchdog cases all lost the reference by search race 30, well before the limit.

## 3 Fix

The bench's stuck_fired hook now covers the reference as bit 8. Every stuck-fired latch trips 50 ns
into the race, so the ones selected are set together. The bench gains the cases below.

| Case | Expected |
|---|---|
| Column 5 alone, to set winner | valid, winner 5 |
| Column 2 and the reference (win = 1_0000_0100) | valid, none and fault low, winner 5 kept |
| Columns 1 and 6 and the reference (win = 1_0100_0010) | valid, none and fault low, winner 5 kept |
| Reference in calibration races 1, 2 and 37 to 40 | cal_done after 40 periods, every code as trimmed |
| Reference in calibration races 1, 2 and 38 to 41 | cal_fail after 40 periods, mid-codes |
| cal_start held high from phase 2 through a cal_fail | one calibration (one boost cycle), no restart while high or on the fall |

In the control logic the race of each calibration period is now decided first, and the watchdog
raises cal_fail only if cal is still set after the 40th period. The watchdog still counts every
calibration period from the start and saturates.

The bench now runs 139 checks. Each change of section 1 was applied again to a copy of the project
without build/, and the same command was run there. The results are given below.

| Run | Failures of 139 | Failing checks |
|---|---|---|
| Control logic as changed here | 0 | |
| Watchdog before the decision (previous logic) | 2 | search ending in race 40 (cal_fail, codes) |
| `valid <= single` | 1 | column 2 with the reference |
| `none <= ref_fired` | 2 | column 2 with the reference, columns 1 and 6 with the reference |
| `if (single) winner <= fired_index` | 2 | column 2 with the reference, columns 1 and 6 with the reference |
| `start_seen = idle && start_sync[1]` | 3 | no restart while start is held, no start on the falling edge, and the next case, which finds a calibration already running (cal_fail after 35 periods) |

Both reset tests counted no unknown outputs in any of these runs. The two planted faults of the
logic still apply and are caught: the tie read as valid fails the tie check (1 failure), and the
pending start without reset gives 53 unknown outputs in the gate-level reset test.
