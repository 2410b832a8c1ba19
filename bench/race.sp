treslide race: calibration, idle, five-unit, one-cell and two-count-margin decisions
* ==============================================================================
* race.sp   whole IP and logic from power-up
* ==============================================================================
.include race_stimulus.spice
.include whole_fixture.spice

* ------------------------------------------------------------------------------
* run and measure
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdda) i(Vdda) v(ibias) v(clk) v(pre) v(rst) v(cal_start) v(cal_done)
save v(xip.det0) v(xip.det1) v(xip.det2) v(xip.det3) v(xip.det4) v(xip.det5) v(xip.det6) v(xip.det7) v(xip.detref)
save v(valid) v(none) v(fault) v(winner0) v(winner1) v(winner2)
save v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(winref)
save v(xip.sum0) v(xip.sum1) v(xip.sum2) v(xip.sum3) v(xip.sum4) v(xip.sum5) v(xip.sum6) v(xip.sum7) v(xip.sumref)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
save v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15)
save v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23)
save v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

* the cosim library path is relative to the project root
cd $ROOT
* A largest step of 120 ns: at 100 and 80 ns the run at ss stopped with
* "Timestep too small" where the eight identical empty columns trip together
* in the idle race (doc/failures/idle_race_timestep.md).
tran 120n 116.5u

* calibration
meas tran r_vdd find v(vdda) at=100u
let vh = r_vdd/2
meas tran r_t_enable when v(cal_start)=$&vh rise=1
meas tran r_t_cal_done when v(cal_done)=$&vh rise=1

* every row off, ones in the columns, zeros in the reference: none expected
meas tran r_t_idle when v(pre)=$&vh fall=1 td=76u
let t_idle_out = r_t_idle + 8.9u
meas tran r_idle_valid find v(valid) at=$&t_idle_out
meas tran r_idle_none find v(none) at=$&t_idle_out
meas tran r_idle_fault find v(fault) at=$&t_idle_out
* The latches are read at the fourth rising clock edge after the race start.
meas tran r_t_idle_read when v(clk)=$&vh rise=4 td=$&r_t_idle
meas tran r_idle_tripref when v(xip.detref)=$&vh rise=1 td=$&r_t_idle
foreach column 0 1 2 3 4 5 6 7
  meas tran r_idle_trip$column when v(xip.det$column)=$&vh rise=1 td=$&r_t_idle
end

* five units a column, one period
meas tran r_t_five when v(pre)=$&vh rise=1 td=84u
let t_five_end = r_t_five + 10u
meas tran r_idd_avg avg i(Vdda) from=$&r_t_five to=$&t_five_end

* one active cell in column 3, every other column and the reference empty
let r_one_expected = 3
echo "r_one_expected = 3"
meas tran r_t_one_race when v(pre)=$&vh fall=1 td=96u
let t_one_sample = r_t_one_race + 7.9u
let t_one_out = r_t_one_race + 8.9u
meas tran r_one_trip when v(xip.det3)=$&vh rise=1 td=$&r_t_one_race
meas tran r_one_tripref when v(xip.detref)=$&vh rise=1 td=$&r_t_one_race
foreach column 0 1 2 3 4 5 6 7
  meas tran r_one_win$column find v(win$column) at=$&t_one_sample
end
meas tran r_one_winref find v(winref) at=$&t_one_sample
meas tran r_one_valid find v(valid) at=$&t_one_out
meas tran r_one_none find v(none) at=$&t_one_out
meas tran r_one_fault find v(fault) at=$&t_one_out
foreach bit 0 1 2
  meas tran r_one_winner$bit find v(winner$bit) at=$&t_one_out
end

* pattern decision, column 5 expected
let r_expected = 5
echo "r_expected = 5"
meas tran r_t_race when v(pre)=$&vh fall=1 td=106u
meas tran r_t_rst_fall when v(rst)=$&vh fall=1 td=106u
let t_sample = r_t_race + 7.9u
let t_out = r_t_race + 8.9u
* Each line's reset residual is read 50 ns before the race starts, clear of
* the kick that rstb couples into it as the race starts; that kick is read
* apart, as the peak in the 200 ns after rst falls.
let t_residual = r_t_race - 50n
let t_kick_end = r_t_rst_fall + 200n
foreach column 0 1 2 3 4 5 6 7 ref
  meas tran r_residual_sum$column find v(xip.sum$column) at=$&t_residual
  meas tran r_kick_sum$column max v(xip.sum$column) from=$&r_t_rst_fall to=$&t_kick_end
end
meas tran r_vbp_race_start find v(ibias) at=$&r_t_race
meas tran r_vbp_race_max max v(ibias) from=$&r_t_race to=$&t_sample
foreach column 0 1 2 3 4 5 6 7 ref
  meas tran r_trip$column when v(xip.det$column)=$&vh rise=1 td=$&r_t_race
  meas tran r_win$column find v(win$column) at=$&t_sample
end
meas tran r_t_win_expected when v(win5)=$&vh rise=1 td=$&r_t_race

* The pins read valid with winner 5 once the period's last edge has loaded
* them. valid is already high from the one-cell decision, so the figure is the
* rise of valid and the winner bits together.
let decided = (v(valid) gt vh) and (v(winner0) gt vh) and (v(winner1) lt vh) and (v(winner2) gt vh)
meas tran r_t_decided when decided=0.5 rise=1 td=$&r_t_race
meas tran r_valid find v(valid) at=$&t_out
meas tran r_none find v(none) at=$&t_out
meas tran r_fault find v(fault) at=$&t_out
foreach bit 0 1 2
  meas tran r_winner$bit find v(winner$bit) at=$&t_out
end
foreach pin 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran r_trim$pin find v(trim$pin) at=$&r_t_race
end
shell sh bench/cpu_time.sh
rusage all
.endc
.end
