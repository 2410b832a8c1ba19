treslide model: one column against the loaded ramp
* ==============================================================================
* column.sp   transistor crossing time of one column, mid-code trim
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.include @DECKS@/fixture.spice

* ------------------------------------------------------------------------------
* column under test: all weights 1, trim code 8
* ------------------------------------------------------------------------------
XC0       vdda 0 vbp ramp pre rst inh drv sum0 win0 det0 high low low low high low
+         wl wl wl wl wl wl wl wl wl wl
+         @ROWS@  treslide_column

* ------------------------------------------------------------------------------
* eight stand-in columns, the reference among them
* ------------------------------------------------------------------------------
Xload1    vdda      vbp       ramp      stand_in
Xload2    vdda      vbp       ramp      stand_in
Xload3    vdda      vbp       ramp      stand_in
Xload4    vdda      vbp       ramp      stand_in
Xload5    vdda      vbp       ramp      stand_in
Xload6    vdda      vbp       ramp      stand_in
Xload7    vdda      vbp       ramp      stand_in
Xload8    vdda      vbp       ramp      stand_in

* ------------------------------------------------------------------------------
* run until the detector has tripped
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdda) v(pre) v(det0) v(win0) v(sum0) v(ramp) v(vbp)
tran 10n @STOP@
meas tran vdd_run find v(vdda) at=1u
let vh = vdd_run/2
meas tran t_race when v(pre)=$&vh fall=1
meas tran t_det when v(det0)=$&vh rise=1
meas tran t_win when v(win0)=$&vh rise=1
let crossing = t_det - t_race
echo "column_crossing_s = $&crossing"
wrdata @RUN@_race.txt v(ramp) v(sum0) v(det0)
rusage all
.endc
.end
