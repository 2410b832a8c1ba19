# Ramp precharge on the replica diode

## 1 What failed

The first ramp tied the ramp node to the replica sink's gate during precharge, as planned.
In the loaded ramp bench (tt, 1.2 V, 27 C) the ramp ended the third precharge 85 mV below
the replica gate. The race then ran from too low a start, and seven discharge units gave
31.6 mV/us instead of 20 mV/us. No commit holds that ramp. The run was on the schematic before
the first cut (commit b46d512, 2026-12-24), and its date is not recorded.

## 2 Cause

The sink gates load the ramp far more than the plan assumed. One sink (W = 1 um, L = 32 um)
measures 160 to 310 fF between 0.18 V and 0.32 V while its summing line is low, and 115 to
225 fF once the line has risen. Nine of them put about 4 pF on the ramp in precharge and
about 3.6 pF early in the race, against the 1.3 to 1.7 pF of the plan. At 120 nA the sink
is in moderate inversion (about 70 mV per e-fold of current), so the replica diode offers
only about 1.8 uS. The settling time constant is then about 2.2 us, and slewing 140 mV on
at most 120 nA already takes most of the 3 us precharge. The runs that measured the sink
capacitance and the 70 mV per e-fold are not recorded.

## 3 Fix

The ramp is now tied to a source follower whose gate sits one follower drop above the
replica gate, because a follower copy is stacked on the replica sink. Three replica-sink
copies bias the follower with 360 nA during precharge only, which gives about 8 uS. Each
follower copy is a self-cascode (W = 2 um, L = 8 um under W = 32 um, L = 1 um) so that the
copies in the replica and in the follower see nearly the same Vds. The discharge was sized
again on the measured load: six units into a 5:6 nFET mirror (72 nA) give 20.5 mV/us.

The results of the loaded ramp bench (bench/ramp.sp, nine sinks of W = 1 um, L = 32 um) after
the fix are listed below. The runs are on the schematic and came in with the first cut (commit
b46d512, 2026-12-24).

| Corner | Slope (mV/us) | Settling (mV) | Ramp current (nA) |
|---|---|---|---|
| tt, 1.20 V, 27 C | 20.46 | -0.24 | 376 |
| ss, 1.08 V, 0 C | 20.36 | -0.23 | 372 |
| ff, 1.32 V, 70 C | 21.36 | -0.04 | 389 |

## 4 Remaining cost

The ramp block draws about 376 nA at tt against the 150 nA budgeted: 120 nA for the
replica, 132 nA for the discharge (60 nA input and 72 nA output), 108 nA for the follower
bias averaged over the period, and about 16 nA in switching. The systematic offset
of the follower is about +0.4 mV, from a run that is not recorded. Its mismatch was not
simulated; the W = 2 um, L = 8 um lower devices should give about 1 mV sigma.

## 5 Later change

The sizes above belong to the first sink (W = 1 um, L = 32 um). When the sink became
W = 1.5 um, L = 20 um (see sink_inversion.md), the follower copies gained a cascode to hold
their drains at the replica's level, and the discharge became four units into a 7:10
mirror. The ramp block now draws about 333 nA at tt. That ramp is the one of commit 223bcfe
(schematic), and the run that gave the 333 nA is not recorded.
