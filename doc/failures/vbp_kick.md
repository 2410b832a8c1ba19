# Unit bias line lifted during a race

## 1 What failed

In the column bench vbp rose about 10 mV during every race and returned by the next race start.
The run below is the column bench at tt with its seven stand-in columns (schematic, 2026-12-24,
waveforms written by a scratch copy of the deck). It predates the fixture's gate load of commit
4abda94, and the commit it ran on is not recorded.

| Race | vbp at the race start | Highest vbp, time after the start | Rise |
|---|---|---|---|
| column 6 against reference 7 | 0.9110 V | 0.9208 V at 5.42 us | 9.8 mV |
| column 7 against reference 6 | 0.9107 V | 0.9206 V at 5.41 us | 10.0 mV |
| one active cell against none | 0.9103 V | 0.9205 V at 5.42 us | 10.2 mV |

A unit source at 10 nA moves by e-fold for about 38 mV on its gate (from a run that is not
recorded), so 10 mV is a quarter of the unit current. Every source moves together, so the ranking
holds, but every crossing time depends on how many summing lines have already swung.

## 2 Cause

After its detector trips, a summing line keeps charging on its unit currents until it reaches
vdda. Each active unit source's drain follows it through the two closed switches, and its
gate-drain overlap (about 0.7 fF for W = 2 um) couples the swing into vbp. The diode that holds
vbp has 1.7 MOhm at 20 nA and needs 5 to 8 us to pull the line back. The runs behind the overlap
and the recovery time are not recorded.

The stand-in lines of the seven absent columns carry 35 active units, swing 1.1 V and lift vbp by
about 27 fC. In the runs above, vbp rose 5.5 mV between the stand-in lines passing 0.2 V (3.47 us)
and 1.0 V (4.97 us). The same race lifts vbp the same 10 mV when column 0 and the reference carry
one cell or none, so the stand-ins cause most of it. The fixture then held only about 130 unit gates
on vbp (3.3 pF), against about 300 (7.5 pF) in the IP, so it doubled the kick that the IP sees.

## 3 Fix

The column fixture now adds the missing gate area of each absent column (five cells and the
fifteen trim units, W = 40 um, L = 4 um, drain at vdda), so vbp carries its load in the IP. The
column bench prints `vbp_rise_mv` and `vbp_fall_mv` over its first race at every corner, and the
race bench prints `vbp_rise_mv` over its pattern race for the whole IP (README.md, section 2).
With the load in place the column bench rises 5.9 to 7.0 mV over the five corners, and the IP's
pattern race 0.7 to 1.4 mV (sign-off run of commit c30fbd4, `.ci/run` on a clean clone, schematic,
reltol 1e-4, 2026-12-24). The column bench stays the harder case, because its seven stand-in lines
carry 35 units that cross and swing together within about 1.5 us, where the pattern's columns
spread their trips over 3 us. The 1.5 us is that of the runs in section 1, and the run behind the
3 us is not recorded.

The IP keeps its excursion. A cascode on every unit source, a clamp on every summing line after
its trip or a larger decoupling capacitance on vbp would each cost area, supply current or bias
settling time (bias_ready.md) for a shift that is common to every column. The model must carry it
as a figure of its own.
