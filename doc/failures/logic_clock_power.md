# Clock power of the routed logic

## 1 What failed

The first routed run of treslide_ctrl with its clock gates (flow/flow.py, 2026-12-25, platform
defaults for the clock tree) reported 1.35 uW at the typical library corner with one decision per
period, 1.127 uA from 1.2 V. With the analog part's 0.969 uA (race bench at tt, extracted column,
sign-off run of 245608f) the IP drew 2.096 uA, above the 2 uA that the goal ip_supply_current_ua
holds.

## 2 Cause

A per-instance power report of that first routed netlist with the same activity gave the clock
tree 0.63 uW, 47% of the total. The platform builds it from sg13g2_buf_4, and every buffer between
clk and the gates and ungated flops toggles in every cycle at about 36 nW of internal power each.
The five flops of the period counter, which must be clocked in every cycle, took 0.38 uW, and the
four gate cells 0.05 uW. The gated registers themselves took little.

## 3 Fix and attempts

Attempts on the stretch row logic_current (at most 1 uA), each a whole flow run of 2026-12-25 on
the routed netlist, with the power at the typical library corner and the slack at the slow and fast
corners. Attempts 1 and 2 ran before commit 245608f, which holds the settings of attempt 3, and the
sign-off run of 245608f gave the figures of attempt 3 again.

| Attempt | Clock tree | Logic current | Slack, setup and hold |
|---|---|---|---|
| 1 | platform default, sg13g2_buf_4 | 1.127 uA | 798.5 ns, 0.123 ns |
| 2 | sg13g2_buf_1 as tree and root buffer, -delay_buffer_derate 0 | 1.009 uA | 798.3 ns, 0.127 ns |
| 3 | sg13g2_buf_1 as tree and root buffer | 1.009 uA | 798.3 ns, 0.127 ns |

Attempt 2 still inserted latency-balancing buffers between the ungated and the gated subtrees, so
the derate was dropped (attempt 3, kept in flow/config.mk). A clock tree synthesis alone on the
placed design with -no_insertion_delay left out those buffers, but it built one tree of 16 leaf
buffers on the ungated clock for all registers, which toggles more, and was not taken to a flow
run. The date and commit of that run are not recorded. With attempt 3 the goal holds at 1.977 uA
(sign-off run of 245608f). The stretch row stays missed by 0.009 uA: the period counter's flops
alone take 0.32 uA, and the rest of the clock tree about 0.4 uA. The run behind this split is not
recorded.
