treslide column: column 0 at 6 and 7 counts against the reference, both ways
* ==============================================================================
* column.sp   one column against the reference after calibration
* ==============================================================================
.include column_stimulus.spice
.include column_fixture.spice
.end
