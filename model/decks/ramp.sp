treslide model: ramp and unit bias line loaded by nine columns
* ==============================================================================
* ramp.sp   ramp start and slope, vbp excursion over one race
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.include @DECKS@/fixture.spice

* ------------------------------------------------------------------------------
* the drawn column at count 5 and eight stand-ins, the reference among them
* ------------------------------------------------------------------------------
* The drawn column is one of the loads, as in the column runs, because its line
* jumps by about 40 mV as rst falls and kicks the ramp up through its sink,
* which the stand-ins do not.
XC0       vdda 0 vbp ramp pre rst inh drv sum0 win0 det0 high low low low high low
+         wl wl wl wl wl wl wl wl wl wl
+         low low low low low high high high high high  treslide_column
Xload1    vdda      vbp       ramp      stand_in
Xload2    vdda      vbp       ramp      stand_in
Xload3    vdda      vbp       ramp      stand_in
Xload4    vdda      vbp       ramp      stand_in
Xload5    vdda      vbp       ramp      stand_in
Xload6    vdda      vbp       ramp      stand_in
Xload7    vdda      vbp       ramp      stand_in
Xload8    vdda      vbp       ramp      stand_in

* ------------------------------------------------------------------------------
* run: one race of 12 us
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(ramp) v(vbp) v(pre) v(xramp.rep)
tran 10n 14u
meas tran vdd_run find v(vdda) at=1u
let vh = vdd_run/2
meas tran t_race when v(pre)=$&vh fall=1
meas tran replica_v find v(xramp.rep) at=1.99u

linearize v(ramp) v(vbp)
wrdata ramp_race.txt v(ramp) v(vbp)
rusage all
.endc
.end
