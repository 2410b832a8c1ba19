# ==============================================================================
# test_measure.py   known answers for bench/measure.py
# ==============================================================================
import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "bench"))
import measure  # noqa: E402

RACE_LOG = HERE / "cases" / "race_good.log"


def race_values():
    return measure.parse_log(RACE_LOG.read_text())


def trim_values(before, after, spacing=0.2e-6, trip=3.9e-6):
    """Five-row race from 87.5 us, six-row race from 97.5 us: six rows trip
    one spacing sooner after their race start, though later in time."""
    values = {"r_vdd": 1.2, "r_beforeref": 30e-6, "r_t_cal_done": 75.5e-6,
              "r_t_after": 87.5e-6, "r_t_six": 97.5e-6, "r_afterref": 87.5e-6 + trip}
    for c in range(8):
        values[f"r_before{c}"] = 30e-6 + before[c] * spacing
        values[f"r_after{c}"] = 87.5e-6 + trip + after[c] * spacing
        values[f"r_six{c}"] = 97.5e-6 + trip + after[c] * spacing - spacing
        for k in range(4):
            values[f"r_trim{4 * c + k}"] = 0.0
        values[f"r_empty{c}"] = 114.1e-6 + 0.1e-6 * c
    values.update({"r_empty_none": 1.2, "r_empty_valid": 0.0, "r_emptyref": 113.5e-6,
                   "r_t_empty": 106.5e-6})
    return values


# race
def test_race_known_answer():
    figures = measure.race(race_values())
    assert figures["winner_ok"] == 1
    assert figures["cal_periods"] == pytest.approx(6.59)
    assert figures["idd_avg_ua"] == pytest.approx(0.65)
    assert figures["winner_delay_us"] == pytest.approx(8.1)
    assert figures["latch_delay_us"] == pytest.approx(1.3)
    assert figures["lead_us"] == pytest.approx(0.46)
    assert figures["sum_residual_max_mv"] == pytest.approx(9.0, rel=1e-9)
    assert figures["sum_kick_max_mv"] == pytest.approx(41.0, rel=1e-9)
    assert figures["sumref_kick_mv"] == pytest.approx(41.0, rel=1e-9)
    assert figures["sum7_residual_mv"] == pytest.approx(9.0, rel=1e-9)
    assert figures["vbp_rise_mv"] == pytest.approx(4.5)
    assert [figures[f"trim_code{c}"] for c in range(8)] == [8, 7, 9, 0, 15, 8, 10, 6]


def test_race_worst_in_both_orders():
    values = race_values()
    values["r_trip6"], values["r_trip1"] = values["r_trip1"], values["r_trip6"]
    assert measure.race(values)["lead_us"] == pytest.approx(0.46)
    values["r_residual_sum0"], values["r_residual_sum7"] = 0.009, 0.002
    assert measure.race(values)["sum_residual_max_mv"] == pytest.approx(9.0, rel=1e-9)
    values["r_kick_sum0"], values["r_kick_sumref"] = 0.041, 0.031
    figures = measure.race(values)
    assert figures["sum_kick_max_mv"] == pytest.approx(41.0, rel=1e-9)
    assert figures["sum0_kick_mv"] == pytest.approx(41.0, rel=1e-9)


def test_race_residual_and_kick_are_read_apart():
    values = race_values()
    values["r_kick_sum3"] = 0.002
    values["r_residual_sum3"] = 0.052
    figures = measure.race(values)
    assert figures["sum_residual_max_mv"] == pytest.approx(52.0, rel=1e-9)
    assert figures["sum_kick_max_mv"] == pytest.approx(41.0, rel=1e-9)


def test_race_missing_or_garbled_line_fails():
    values = race_values()
    del values["r_kick_sumref"]
    with pytest.raises(measure.MeasureError):
        measure.race(values)
    with pytest.raises(measure.MeasureError):
        measure.parse_log("r_residual_sum2 = 4.0e-3x\n")


def test_race_two_winners_fail():
    values = race_values()
    values["r_win3"] = 1.2
    assert measure.race(values)["winner_ok"] == 0


def test_race_reference_or_logic_disagreeing_fail():
    values = race_values()
    values["r_winref"] = 1.2
    assert measure.race(values)["winner_ok"] == 0
    values = race_values()
    values["r_winner1"] = 1.2
    assert measure.race(values)["winner_ok"] == 0
    values = race_values()
    values["r_valid"] = 0.0
    assert measure.race(values)["winner_ok"] == 0


def test_race_fault_fails():
    values = race_values()
    values["r_fault"] = 1.2
    assert measure.race(values)["winner_ok"] == 0


def test_race_winner_delay_is_the_pins_not_the_latch():
    values = race_values()
    values["r_t_decided"], values["r_t_win_expected"] = 131.0e-6, 129.0e-6
    figures = measure.race(values)
    assert figures["winner_delay_us"] == pytest.approx(2.5)
    assert figures["latch_delay_us"] == pytest.approx(0.5)
    del values["r_t_decided"]
    assert "winner_delay_us" not in measure.race(values)


# idle race: every row off
def test_idle_known_answer():
    figures = measure.race(race_values())
    assert figures["idle_none"] == 1
    assert figures["idle_ref_tripped"] == 1
    assert figures["idle_columns_tripped"] == 2
    assert figures["idle_margin_us"] == pytest.approx(0.4)


def test_idle_margin_takes_the_earliest_column_in_both_orders():
    values = race_values()
    values["r_idle_trip2"], values["r_idle_trip6"] = 83.7e-6, 82.9e-6
    assert measure.race(values)["idle_margin_us"] == pytest.approx(-0.1)
    values["r_idle_trip2"], values["r_idle_trip6"] = 82.9e-6, 83.7e-6
    assert measure.race(values)["idle_margin_us"] == pytest.approx(-0.1)


def test_idle_wrong_output_fails():
    for name, level in [("r_idle_none", 0.0), ("r_idle_valid", 1.2), ("r_idle_fault", 1.2)]:
        values = race_values()
        values[name] = level
        assert measure.race(values)["idle_none"] == 0, name


def test_idle_nothing_tripped_has_no_margin():
    values = race_values()
    del values["r_idle_tripref"], values["r_idle_trip2"], values["r_idle_trip6"]
    figures = measure.race(values)
    assert figures["idle_ref_tripped"] == 0
    assert figures["idle_columns_tripped"] == 0
    assert "idle_margin_us" not in figures


def test_idle_trips_after_the_race_are_not_counted():
    values = race_values()
    values["r_idle_trip2"] = 86.6e-6
    figures = measure.race(values)
    assert figures["idle_columns_tripped"] == 1
    assert figures["idle_margin_us"] == pytest.approx(0.7)
    values["r_idle_tripref"] = 84.6e-6
    figures = measure.race(values)
    assert figures["idle_ref_tripped"] == 0
    assert "idle_margin_us" not in figures


def test_none_margin_known_answer():
    figures = measure.race(race_values())
    assert figures["idle_ref_trip_us"] == pytest.approx(6.5, rel=1e-9)
    assert figures["none_margin_us"] == pytest.approx(1.5, rel=1e-9)


def test_none_margin_late_reference_is_negative():
    values = race_values()
    values["r_idle_tripref"] = 84.8e-6
    figures = measure.race(values)
    assert figures["none_margin_us"] == pytest.approx(-0.3, rel=1e-9)
    assert figures["idle_ref_tripped"] == 0
    # first trip only in a later race
    values["r_idle_tripref"] = 93.0e-6
    figures = measure.race(values)
    assert "none_margin_us" not in figures
    assert "idle_ref_trip_us" not in figures


def test_none_margin_follows_the_read_edge():
    values = race_values()
    values["r_t_idle_read"] = 84.0e-6
    assert measure.race(values)["none_margin_us"] == pytest.approx(1.0, rel=1e-9)


def test_none_margin_absent_without_a_reference_trip():
    values = race_values()
    del values["r_idle_tripref"]
    figures = measure.race(values)
    assert "none_margin_us" not in figures
    assert "idle_ref_trip_us" not in figures


def test_none_margin_misplaced_or_missing_read_edge_fails():
    for edge in (76.0e-6, 86.5e-6, 74.5e-6):
        values = race_values()
        values["r_t_idle_read"] = edge
        with pytest.raises(measure.MeasureError):
            measure.race(values)
    values = race_values()
    del values["r_t_idle_read"]
    with pytest.raises(measure.MeasureError):
        measure.race(values)


def test_idle_missing_logic_output_fails():
    values = race_values()
    del values["r_idle_fault"]
    with pytest.raises(measure.MeasureError):
        measure.race(values)


# one active cell against an empty array
def test_one_cell_known_answer():
    figures = measure.race(race_values())
    assert figures["one_ok"] == 1
    assert figures["one_delay_us"] == pytest.approx(6.1)
    assert figures["one_lead_us"] == pytest.approx(0.8)


def test_one_cell_fails_on_any_wrong_output():
    for name, level in [("r_one_win3", 0.0), ("r_one_win4", 1.2), ("r_one_winref", 1.2),
                        ("r_one_valid", 0.0), ("r_one_none", 1.2), ("r_one_fault", 1.2),
                        ("r_one_winner0", 0.0), ("r_one_winner2", 1.2)]:
        values = race_values()
        values[name] = level
        assert measure.race(values)["one_ok"] == 0, name


def test_one_cell_late_reference_gives_negative_lead():
    values = race_values()
    values["r_one_tripref"] = 102.1e-6
    assert measure.race(values)["one_lead_us"] == pytest.approx(-0.5)


def test_one_cell_reference_after_the_race_gives_no_lead():
    values = race_values()
    values["r_one_tripref"] = 106.6e-6
    figures = measure.race(values)
    assert figures["one_delay_us"] == pytest.approx(6.1)
    assert "one_lead_us" not in figures


def test_one_cell_never_tripped_has_no_delay():
    values = race_values()
    del values["r_one_trip"]
    values["r_one_win3"] = 0.0
    figures = measure.race(values)
    assert figures["one_ok"] == 0
    assert "one_delay_us" not in figures
    assert "one_lead_us" not in figures


def test_race_wrong_column_fails():
    values = race_values()
    values["r_win5"], values["r_win4"] = 0.0, 1.2
    assert measure.race(values)["winner_ok"] == 0


def test_race_missing_input_fails():
    values = race_values()
    del values["r_t_cal_done"]
    with pytest.raises(measure.MeasureError):
        measure.race(values)


def test_average_with_interval_is_read():
    assert measure.parse_log("r_idd_avg = -6.5e-07 from= 1.0e-04 to= 1.1e-04\n") == {"r_idd_avg": -6.5e-07}


def test_maximum_with_time_is_read():
    assert measure.parse_log("r_vbp_max = 9.19e-01 at= 9.17e-05\n") == {"r_vbp_max": 0.919}


def test_garbled_number_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_log("r_t_race = 1.2.3e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.parse_log("r_t_race = nan\n")


# trim
def test_trim_known_answer():
    before = [0.1, -0.2, 0.3, 0.6, 0.0, -0.1, -0.7, 0.2]
    after = [0.05, -0.06, 0.02, 0.1, -0.12, 0.0, 0.03, -0.01]
    figures = measure.trim(trim_values(before, after))
    assert figures["error_before_max"] == pytest.approx(0.7)
    assert figures["error_after_max"] == pytest.approx(0.12)
    assert figures["count_spacing_us"] == pytest.approx(0.2)
    assert figures["error_before3"] == pytest.approx(0.6)


def test_trim_worst_in_both_orders():
    before = [0.7, 0, 0, 0, 0, 0, 0, -0.3]
    assert measure.trim(trim_values(before, [0] * 8))["error_before_max"] == pytest.approx(0.7)
    assert measure.trim(trim_values(before[::-1], [0] * 8))["error_before_max"] == pytest.approx(0.7)


def test_trim_empty_race_known_answer():
    figures = measure.trim(trim_values([0] * 8, [0] * 8))
    assert figures["empty_none"] == 1
    assert figures["empty_margin_us"] == pytest.approx(0.6)


def test_trim_empty_reference_trip_known_answer():
    figures = measure.trim(trim_values([0] * 8, [0] * 8))
    assert figures["empty_ref_trip_us"] == pytest.approx(7.0, rel=1e-9)
    values = trim_values([0] * 8, [0] * 8)
    values["r_t_empty"] = 107.0e-6
    assert measure.trim(values)["empty_ref_trip_us"] == pytest.approx(6.5, rel=1e-9)
    del values["r_t_empty"]
    with pytest.raises(measure.MeasureError):
        measure.trim(values)


def test_trim_empty_margin_takes_the_earliest_column_in_both_orders():
    values = trim_values([0] * 8, [0] * 8)
    values["r_empty6"] = 113.3e-6
    assert measure.trim(values)["empty_margin_us"] == pytest.approx(-0.2)
    values = trim_values([0] * 8, [0] * 8)
    values["r_empty1"] = 113.3e-6
    assert measure.trim(values)["empty_margin_us"] == pytest.approx(-0.2)


def test_trim_empty_race_false_winner_fails():
    values = trim_values([0] * 8, [0] * 8)
    values["r_empty_valid"] = 1.2
    assert measure.trim(values)["empty_none"] == 0
    values = trim_values([0] * 8, [0] * 8)
    values["r_empty_none"] = 0.0
    assert measure.trim(values)["empty_none"] == 0


def test_trim_empty_race_counts_what_tripped():
    values = trim_values([0] * 8, [0] * 8)
    del values["r_emptyref"], values["r_empty3"]
    figures = measure.trim(values)
    assert figures["empty_ref_tripped"] == 0
    assert figures["empty_columns_tripped"] == 7
    assert "empty_margin_us" not in figures
    assert figures["empty_none"] == 1


def test_trim_empty_race_missing_logic_output_fails():
    values = trim_values([0] * 8, [0] * 8)
    del values["r_empty_none"]
    with pytest.raises(measure.MeasureError):
        measure.trim(values)


def test_trim_late_calibration_fails():
    values = trim_values([0] * 8, [0] * 8)
    values["r_t_cal_done"] = 88e-6
    with pytest.raises(measure.MeasureError):
        measure.trim(values)


def test_trim_swapped_spacing_fails():
    values = trim_values([0] * 8, [0] * 8)
    values["r_six2"] = values["r_t_six"] + 3.9e-6 + 0.2e-6
    with pytest.raises(measure.MeasureError):
        measure.trim(values)
    values = trim_values([0] * 8, [0] * 8)
    values["r_t_six"], values["r_t_after"] = values["r_t_after"], values["r_t_six"]
    with pytest.raises(measure.MeasureError):
        measure.trim(values)


# column
def column_values(win0_a, winref_a, win0_b, winref_b):
    values = {"r_vdd": 1.2, "r_win0_a": win0_a, "r_winref_a": winref_a, "r_win0_b": win0_b,
              "r_winref_b": winref_b, "r_ramp_early": 0.30, "r_ramp_late": 0.23,
              "r_t_early": 100.5e-6, "r_t_late": 104e-6,
              "r_vbp_start": 0.9089, "r_vbp_max": 0.9197, "r_vbp_min": 0.9071}
    for k in range(4):
        values[f"r_trim{k}"] = 1.2 if k == 0 else 0.0
    return values


def test_column_known_answer():
    figures = measure.column(column_values(0.0, 1.2, 1.2, 0.0))
    assert figures["rank_ok"] == 1
    assert figures["trim_code0"] == 8
    assert figures["slope_mv_us"] == pytest.approx(20.0)
    assert figures["vbp_rise_mv"] == pytest.approx(10.8)
    assert figures["vbp_fall_mv"] == pytest.approx(1.8)


def test_column_missing_bias_sample_fails():
    values = column_values(0.0, 1.2, 1.2, 0.0)
    del values["r_vbp_max"]
    with pytest.raises(measure.MeasureError):
        measure.column(values)


def test_column_each_way_and_both_latched_fail():
    assert measure.column(column_values(1.2, 0.0, 1.2, 0.0))["rank_ok"] == 0
    assert measure.column(column_values(0.0, 1.2, 0.0, 1.2))["rank_ok"] == 0
    assert measure.column(column_values(1.2, 1.2, 1.2, 0.0))["rank_ok"] == 0


# rusage
def test_usage_known_answer():
    figures = measure.usage(RACE_LOG.read_text())
    assert figures == {"cpu_s": 698.42, "analysis_s": 705.3, "timepoints": 20412,
                       "rejected_timepoints": 4102, "iterations": 61234}


def test_usage_missing_or_garbled_fails():
    text = RACE_LOG.read_text()
    with pytest.raises(measure.MeasureError):
        measure.usage(text.replace("Rejected timepoints", "Rejected points"))
    with pytest.raises(measure.MeasureError):
        measure.usage(text.replace("= 705.3", "= 70x5.3"))
    with pytest.raises(measure.MeasureError):
        measure.usage(text.replace("ngspice_cpu_s", "cpu"))


# command line
def test_command_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(HERE.parent / "bench" / "measure.py"), "race",
                             str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "winner_ok" not in result.stdout


def test_command_prints_figures():
    result = subprocess.run([sys.executable, str(HERE.parent / "bench" / "measure.py"), "race",
                             str(RACE_LOG)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "winner_ok = 1" in result.stdout.splitlines()


def test_cpu_time_without_ngspice_prints_nothing():
    result = subprocess.run(["sh", str(HERE.parent / "bench" / "cpu_time.sh")], capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert result.stdout == ""
