treslide rank: column 0 at 9 and 10 counts against the reference, both ways
* ==============================================================================
* rank.sp   one column against the reference after calibration
* ==============================================================================
.include rank_stimulus.spice
.include column_fixture.spice
.end
