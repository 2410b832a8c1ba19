# ==============================================================================
# test_model.py   known answers for the treslide model and its bench
# ==============================================================================
import math
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "model"))
import bench  # noqa: E402
import treslide_model as model  # noqa: E402

TT_RESULTS = HERE / "cases" / "model_tt.txt"
# detector trips of the transistor column at counts 5 and 1 in the run that
# wrote model_tt.txt (extracted column, tt_1p20V_27C)
TT_COLUMN_CROSSING = 3.45041e-6
TT_COLUMN_CROSSING_ONE = 6.42019e-6

UNIT = 10e-9
SLOPE = 20e3               # ramp, V/s
START = 0.3                # ramp start, V
SINK_SLOPE = 0.04          # n U_T of the ideal sink, V
TAU = SINK_SLOPE / SLOPE
CAPACITANCE = 30e-15
TRIP = 0.1
LEAD = 20e-9
INHIBIT = 2e-9
LEAK_ONE = 0.3e-9          # one off switch
LEAK_TWO = 0.1e-9          # two off switches in series
COLUMN_LEAK = 5 * LEAK_ONE # the five off rows of count 5
DENSITY = 2e-13            # white line current noise, A/sqrt(Hz)


def ideal_sink(gate):
    return 12 * UNIT * math.exp((gate - START) / SINK_SLOPE)


def ideal(capacitance=0.0, coupling=0.0, density=DENSITY):
    """A race with an exponential sink that carries twelve units at the ramp
    start, no drain dependence, a straight ramp, a still vbp and a column whose
    off rows alone leak. The sink's drain capacitance and gate coupling are
    constants."""
    # the column sweep sees five off rows and the sink's own current at 0 V
    # and the line run charges the line with the sink's drain capacitance on it
    charging = 6 * UNIT + 5 * LEAK_ONE - ideal_sink(0.0)
    line_slope = charging / (CAPACITANCE + capacitance)
    scalars = {
        "temperature_c": 27, "unit_current_a": UNIT, "unit_vbp_v": 0.9,
        "column_current_a": 6 * UNIT, "leak_one_a": LEAK_ONE, "leak_two_a": LEAK_TWO,
        "sink_drain_v": 0.3, "replica_v": START,
        "line_units": 6, "line_hold_v": 0.15, "line_gate_v": 0.0,
        "line_low_v": 0.03, "line_high_v": 0.06,
        "line_t_low_s": 0.03 / line_slope, "line_t_high_s": 0.06 / line_slope,
        "line_v_trip": TRIP, "line_lead_s": LEAD,
        "line_t_det_s": 1e-6, "line_t_win_s": 1e-6 + 1e-9, "line_t_inh_s": 1e-6 + INHIBIT,
    }
    gate = [0.002 * k for k in range(226)]
    tables = {
        "unit_bias": [[0.9 + 0.03 * math.log(1.1), UNIT / 1.1], [0.9, UNIT],
                      [0.9 - 0.03 * math.log(1.1), UNIT * 1.1]],
        "unit_mismatch": [[1, UNIT * (1 + e)] for e in (0.02, -0.02)]
        + [[2, UNIT * (1 + e)] for e in (0.02, -0.02)],
        "sink_gate": [[v, ideal_sink(v)] for v in gate],
        "sink_grid": [[v, drain, ideal_sink(v), capacitance, coupling]
                      for v in gate for drain in (0.0, 0.3)],
        "column_line": [[v, charging, LEAK_ONE] for v in (0.0, 0.15, 0.6)],
        "sink_mismatch": [[1, 1.01], [1, 0.99], [2, 1.01], [2, 0.99]],
        "ramp": [[1e-7 * k, START - SLOPE * 1e-7 * k, 0.9] for k in range(101)],
        "noise": [[10.0 ** (k / 10), density] for k in range(10, 91)],
    }
    return scalars, tables


def results_text(scalars, tables):
    return model.write_results(scalars, tables, "test case")


def close(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def ideal_trip(units, leak=COLUMN_LEAK, capacitance=CAPACITANCE, offset=0.0):
    """Detector output of the ideal race, its window from the crossing point
    and the excess current at the trip. After the crossing point the excess
    is I (1 - exp(-s / tau)) - offset, and the line integrates it from where
    it turns positive."""
    current = units * UNIT + leak
    start = -TAU * math.log(1 - offset / current)

    def line(s):
        charge = (current * (s - start) + current * TAU * (math.exp(-s / TAU)
                                                           - math.exp(-start / TAU))
                  - offset * (s - start))
        return charge / capacitance

    low, high = start, 20e-6
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if line(middle) < TRIP else (low, middle)
    crossing = TAU * math.log(12 * UNIT / current)
    return crossing + low + LEAD, low, current * (1 - math.exp(-low / TAU)) - offset


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
def test_crossing_point_known_answer():
    race = model.Treslide(*ideal())
    # the sink falls from twelve units to the column's current
    for units in (6, 3):
        current = units * UNIT + COLUMN_LEAK
        assert race.crossing_point(units) == close(TAU * math.log(12 * UNIT / current), 1e-3)


def test_trip_known_answer():
    race = model.Treslide(*ideal())
    assert race.line_capacitance == close(CAPACITANCE, 1e-9)
    assert race.bare_capacitance == close(CAPACITANCE, 1e-9)
    assert race.trip == close(TRIP, 1e-9)
    expected, _, _ = ideal_trip(6)
    assert race.trip_time(6) == close(expected, 1e-3)
    assert race.crossing(5) == close(expected, 1e-3)


def test_off_rows_leak_known_answer():
    race = model.Treslide(*ideal())
    # count 1 has four more rows off than count 5
    extra = race.column_leakage(1, 0.05) - race.column_leakage(5, 0.05)
    assert extra == close(4 * LEAK_ONE, 1e-9)
    expected, _, _ = ideal_trip(2, leak=9 * LEAK_ONE)
    assert race.crossing(1) == close(expected, 1e-3)


def test_sink_drain_capacitance_known_answer():
    # a drain capacitance equal to the line's halves its rate of rise
    race = model.Treslide(*ideal(capacitance=CAPACITANCE))
    assert race.line_capacitance == close(2 * CAPACITANCE, 1e-9)
    assert race.bare_capacitance == close(CAPACITANCE, 1e-9)
    expected, _, _ = ideal_trip(6, capacitance=2 * CAPACITANCE)
    assert race.trip_time(6) == close(expected, 1e-3)
    assert race.trip_time(6) > ideal_trip(6)[0] * 1.05


def test_sink_gate_coupling_known_answer():
    # the falling ramp draws coupling * S out of the line through the drain
    coupling = 50e-15
    race = model.Treslide(*ideal(coupling=coupling))
    expected, _, _ = ideal_trip(6, offset=coupling * SLOPE)
    assert race.trip_time(6) == close(expected, 1e-3)
    assert race.trip_time(6) > ideal_trip(6)[0]


def test_sink_grid_interpolation():
    rows = [[0.1, 0.0, 0.0, 10e-15, 1e-15], [0.2, 0.0, 0.0, 30e-15, 3e-15],
            [0.1, 0.1, 1e-9, 20e-15, 2e-15], [0.2, 0.1, 4e-9, 40e-15, 4e-15]]
    grid = model.SinkGrid(rows)
    # logarithmic along the gate, linear along the drain, held at the ends
    assert grid.at(0.15, 0.1)[0] == close(2e-9, 1e-9)
    assert grid.at(0.15, 0.05)[0] == close(1e-9, 1e-9)
    assert grid.at(0.15, 0.05)[1] == close(25e-15, 1e-9)
    assert grid.at(0.2, 0.0)[2] == close(3e-15, 1e-9)
    assert grid.at(0.3, 0.5)[0] == close(4e-9, 1e-9)
    with pytest.raises(model.ModelError):
        model.SinkGrid(rows[:3])
    with pytest.raises(model.ModelError):
        model.SinkGrid(rows[:2] + [[0.1, 0.1, -1e-12, 0, 0], rows[3]])
    with pytest.raises(model.ModelError):
        model.SinkGrid(rows[:2] + [[0.1, 0.1, 5e-9, 0, 0], rows[3]])


def test_ramp_is_the_table():
    scalars, tables = ideal()
    # a ramp that falls twice as fast after 2 us
    tables["ramp"] = [[t, START - SLOPE * t - SLOPE * max(t - 2e-6, 0), vbp]
                      for t, _, vbp in tables["ramp"]]
    race = model.Treslide(scalars, tables)
    assert race.ramp(3e-6) == close(START - SLOPE * 4e-6, 1e-9)
    assert race.ramp_rate(3e-6) == close(-2 * SLOPE, 1e-6)
    assert race.ramp_time_at(START - SLOPE * 4e-6) == close(3e-6, 1e-6)
    assert race.ramp_slope == close(SLOPE * (6e-6 - 0.5e-6) / 3.5e-6, 1e-6)


def test_higher_count_trips_sooner():
    race = model.Treslide(*ideal())
    times = [race.crossing(count) for count in range(1, 11)]
    assert all(later > sooner for later, sooner in zip(times, times[1:]))
    assert race.count_spacing() > 0


def test_rising_vbp_delays_the_trip():
    scalars, tables = ideal()
    steady = model.Treslide(scalars, tables).crossing(5)
    tables["ramp"] = [[t, v, 0.9 + 0.01 * (t > 0.5e-6)] for t, v, _ in tables["ramp"]]
    race = model.Treslide(scalars, tables)
    assert race.unit(1e-6) == close(UNIT * math.exp(-0.01 / 0.03), 1e-6)
    assert race.crossing(5) > steady


def test_sigma_known_answer():
    race = model.Treslide(*ideal())
    # two seeds of +-2 % about their means, pooled over two degrees of freedom
    assert race.unit_sigma == close(0.02 * math.sqrt(2), 1e-9)
    assert race.sink_sigma == close(0.01 * math.sqrt(2), 1e-9)
    assert race.unit_slope == close(0.03, 1e-6)


def test_noise_known_answer():
    race = model.Treslide(*ideal())
    # white noise integrated over a window T: sigma_Q^2 = S T / 2
    window = 1e-6
    assert race.noise_charge(window) == close(DENSITY * math.sqrt(window / 2), 0.02)
    _, s, excess = ideal_trip(6)
    spacing = ideal_trip(6)[0] - ideal_trip(7, leak=4 * LEAK_ONE)[0]
    charge = DENSITY * math.sqrt(s / 2)
    volts, counts = race.noise()
    assert volts == close(charge / CAPACITANCE, 0.02)
    assert counts == close(charge / excess / spacing, 0.02)


def test_error_rate_known_answer():
    density = 5e-13
    race = model.Treslide(*ideal(density=density))
    trip, s, excess = ideal_trip(6)
    spacing = trip - ideal_trip(7, leak=4 * LEAK_ONE)[0]
    noise = density * math.sqrt(s / 2) / excess / spacing
    unit_sigma = 0.02 * math.sqrt(2)
    window = INHIBIT / spacing
    weights = [math.comb(5, k) * math.comb(5, 5 - k) / math.comb(10, 5) for k in range(6)]

    # noise twice in each column, mismatch of 2k units, triangular residual
    def expected(margin):
        total = 0.0
        for k, w_k in enumerate(weights):
            for j, w_j in enumerate(weights):
                sigma = math.sqrt(2 * k * unit_sigma ** 2 + 2 * j * unit_sigma ** 2
                                  + 4 * noise ** 2)
                points = 2001
                for n in range(points):
                    x = 0.125 * (2 * n / (points - 1) - 1)
                    share = 0.5 if n in (0, points - 1) else 1.0
                    density_x = (1 - abs(x) / 0.125) / 0.125
                    total += (w_k * w_j * share * density_x * tail((margin - window - x) / sigma)
                              * 0.25 / (points - 1))
        return total

    rates = race.error_rate([0.5, 0.75])
    assert rates[0] == close(expected(0.5), 0.1)
    assert rates[1] == close(expected(0.75), 0.1)


def test_decisions_known_answer():
    race = model.Treslide(*ideal())
    unit_sigma = 0.02 * math.sqrt(2)
    gain = math.sqrt(2) * 0.01 * math.sqrt(2)

    def level(units):
        _, s, excess = ideal_trip(units)
        per_unit = (ideal_trip(units - 1 / 16)[0] - ideal_trip(units + 1 / 16)[0]) * 8
        return DENSITY * math.sqrt(s / 2) / excess / per_unit, INHIBIT / per_unit

    calibration = level(6)[0]
    found = race.decisions()
    for name, count, sense, shift, deciding in (
            ("none", 0, -1, 10 * (LEAK_ONE - LEAK_TWO) / UNIT, 1.5),
            ("one", 1, 1, (9 * LEAK_TWO - 10 * LEAK_ONE) / UNIT, 2.0)):
        noise, window = level(deciding)
        sigma = math.sqrt(((5 - count) * gain) ** 2 + 10 * unit_sigma ** 2
                          + 2 * calibration ** 2 + 2 * noise ** 2)
        points = 2001
        rate = sum((0.5 if n in (0, points - 1) else 1.0)
                   * tail((sense * (count + 1 + shift - 0.125 * n / (points - 1) - 1.5)
                           - window) / sigma)
                   for n in range(points)) / (points - 1)
        terms = found[name]
        assert terms["gain"] == close((5 - count) * gain, 1e-9)
        assert terms["rows"] == close(math.sqrt(10) * unit_sigma, 1e-9)
        assert terms["leak_shift"] == close(shift, 1e-9)
        # both lines, in calibration and in the race
        assert terms["calibration_noise"] == close(math.sqrt(2) * calibration, 0.02)
        assert terms["race_noise"] == close(math.sqrt(2) * noise, 0.02)
        assert terms["sigma"] == close(sigma, 0.01)
        assert terms["rate"] == close(rate, 0.05)
    # the empty column is strongest with no residual, count one weakest at 1 LSB
    assert found["none"]["margin"] > found["one"]["margin"]


def test_error_rate_falls_with_margin():
    race = model.Treslide(*ideal())
    rates = race.error_rate()
    assert 0 < rates[0] < 0.5
    assert all(later < sooner for sooner, later in zip(rates, rates[1:]))
    # at a margin of the inhibit window the two columns are even
    window = race.inhibit_delay / race.count_spacing()
    assert race.error_rate([window])[0] == close(0.5, 1e-6)


def test_error_rate_grows_with_mismatch():
    scalars, tables = ideal()
    low = model.Treslide(scalars, tables).error_rate([0.5])[0]
    tables["unit_mismatch"] = [[1, UNIT * (1 + e)] for e in (0.06, -0.06)]
    high = model.Treslide(scalars, tables).error_rate([0.5])[0]
    assert high > low


def test_decisions_grow_with_sink_mismatch():
    scalars, tables = ideal()
    low = model.Treslide(scalars, tables).decisions()
    tables["sink_mismatch"] = [[1, 1.03], [1, 0.97], [2, 1.03], [2, 0.97]]
    high = model.Treslide(scalars, tables).decisions()
    for name in ("none", "one"):
        assert high[name]["rate"] > low[name]["rate"]


def test_tt_results_agree_with_the_transistors():
    race = model.Treslide(*model.read_results(TT_RESULTS.read_text()))
    assert race.crossing(5) == close(TT_COLUMN_CROSSING, 0.05)
    assert race.crossing(1) == close(TT_COLUMN_CROSSING_ONE, 0.05)
    assert race.unit_current == close(10.1e-9, 0.02)
    assert race.ramp_slope == close(18.8e3, 0.02)


def test_results_round_trip():
    scalars, tables = ideal()
    again = model.read_results(results_text(scalars, tables))
    assert again[0]["line_units"] == 6
    assert len(again[1]["sink_gate"]) == 226
    assert len(again[1]["sink_grid"]) == 452


# ------------------------------------------------------------------------------
# missing or garbled block results
# ------------------------------------------------------------------------------
def test_missing_scalar_fails():
    text = results_text(*ideal())
    text = "\n".join(line for line in text.splitlines() if not line.startswith("unit_current_a"))
    with pytest.raises(model.ModelError, match="unit_current_a"):
        model.read_results(text)


def test_missing_table_fails():
    text = results_text(*ideal())
    start = text.index("[noise]")
    with pytest.raises(model.ModelError, match="noise"):
        model.read_results(text[:start])


@pytest.mark.parametrize("bad", ["1.0e-8x", "nan", "inf", ""])
def test_garbled_scalar_fails(bad):
    text = results_text(*ideal()).replace("replica_v          = 0.3", f"replica_v = {bad}")
    with pytest.raises(model.ModelError):
        model.read_results(text)


def test_garbled_row_fails():
    text = results_text(*ideal())
    start = text.index("[sink_grid]\n") + len("[sink_grid]\n")
    end = text.index("\n", start)
    with pytest.raises(model.ModelError, match="columns"):
        model.read_results(text[:end] + "  1" + text[end:])
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_results(text[:end] + "x" + text[end:])


def test_unknown_table_fails():
    with pytest.raises(model.ModelError, match="unknown table"):
        model.read_results(results_text(*ideal()) + "[spare]\n1 2\n")


def test_falling_sink_fails():
    scalars, tables = ideal()
    tables["sink_gate"] = list(reversed(tables["sink_gate"]))
    with pytest.raises(model.ModelError):
        model.Treslide(scalars, tables)


def test_line_falling_fails():
    scalars, tables = ideal()
    scalars["line_t_high_s"] = scalars["line_t_low_s"]
    with pytest.raises(model.ModelError):
        model.Treslide(scalars, tables)


def test_latch_before_the_detector_fails():
    scalars, tables = ideal()
    scalars["line_t_win_s"] = scalars["line_t_det_s"] - 1e-9
    with pytest.raises(model.ModelError):
        model.Treslide(scalars, tables)


def test_never_tripping_fails():
    scalars, tables = ideal()
    tables["ramp"] = [[t, START, vbp] for t, _, vbp in tables["ramp"]]
    tables["ramp"][-1][1] -= 1e-6
    with pytest.raises(model.ModelError):
        model.Treslide(scalars, tables).crossing(1)


# ------------------------------------------------------------------------------
# bench: netlist, header and deck output
# ------------------------------------------------------------------------------
SCHEMATIC = """\
.subckt treslide_column vdda vssa vbp ramp pre rst inh drv sum win det
+ t3 t2 t1 t0 bl blb
X0    vdda vssa vbp sum wl0 bl blb xb0 treslide_cell
XMS   sum  ramp vssa vssa sg13_lv_nmos w=1.5u l=20u ng=1
XMR   sum  pre  vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends treslide_column
"""
EXTRACTED = """\
* treslide_column, extracted by Magic
.subckt treslide_column vdda vssa vbp ramp pre rst inh drv sum win det
X7 vssa pre sum vssa sg13_lv_nmos ad=0.102p w=0.3u l=0.13u pre_layout=0
X67 vssa ramp sum vssa sg13_lv_nmos ad=0.51p pd=3.68u w=1.5u
+ l=20u pre_layout=0
Cw126 ramp sum 7.794e-17
.ends treslide_column
"""
HEADER = """\
* tt_1p20V_27C
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.option seed=1 reltol=5e-4
.temp 27
"""


def test_netlist_level_and_sink():
    schematic = bench.column_lines(SCHEMATIC)
    extracted = bench.column_lines(EXTRACTED)
    assert not bench.column_is_extracted(schematic)
    assert bench.column_is_extracted(extracted)
    assert bench.sink_size(schematic) == ("1.5u", "20u")
    assert bench.sink_size(extracted) == ("1.5u", "20u")


def test_no_or_two_sinks_fail():
    with pytest.raises(bench.BenchError, match="0 nFETs"):
        bench.sink_size(bench.column_lines(SCHEMATIC.replace("ramp vssa vssa", "pre vssa vssa")))
    doubled = SCHEMATIC.replace("XMR", "XMS2 sum ramp vssa vssa sg13_lv_nmos w=1u l=1u\nXMR")
    with pytest.raises(bench.BenchError, match="2 nFETs"):
        bench.sink_size(bench.column_lines(doubled))
    with pytest.raises(bench.BenchError):
        bench.column_lines(SCHEMATIC.replace(".ends treslide_column", ""))


def test_mismatch_header():
    text = bench.mismatch_header(HEADER, "tt", 3)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert "seed=3 reltol" in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(HEADER, "ss", 3)
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(HEADER.replace("seed=1 ", ""), "tt", 3)


def test_deck_figures():
    values = bench.figures("unit_a = 1.01e-08\nv_six               =  2.29e-01\nnote: text\n")
    assert bench.one(values, "unit_a") == close(1.01e-8, 1e-9)
    assert bench.one(values, "v_six") == close(0.229, 1e-9)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.one(values, "vbp_v")
    with pytest.raises(bench.BenchError):
        bench.figures("noise_total_a = nan\n")
    with pytest.raises(bench.BenchError):
        bench.figures("unit_a = 1.01e-08x\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xc0 treslide_column",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-06",
    " meas tran t_det when v(det0)=0.6 rise=1 failed!",
    "Too few parameters for subcircuit type \"treslide_cell\" (instance: xxu1)",
])
def test_failed_run_fails(line):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Circuit: deck\n{line}\nTotal analysis time (seconds) = 1\n", "deck")


def test_unfinished_run_fails():
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.check_log("Circuit: deck\n", "deck")
    bench.check_log("Circuit: deck\nTotal analysis time (seconds) = 1\n", "deck")


def test_tables(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep  i(vdrain)\n 0.0  1e-9\n 0.1  2e-9\n")
    assert bench.read_table(path, 2) == [[0.0, 1e-9], [0.1, 2e-9]]
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 3)
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_table(tmp_path / "absent.txt", 2)
    path.write_text(" 0.0  1e-9\n 0.1  nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)


def test_sink_grid_deck():
    lines = bench.sink_grid("1.5u", "20u")
    netlist = lines["SINK_GRID"].splitlines()
    assert len(netlist) == 4 * len(bench.GRID_DRAINS)
    assert all("w=1.5u l=20u" in line for line in netlist if line.startswith("X"))
    assert lines["SINK_GRID_OP"].count("grid_dc") == len(bench.GRID_DRAINS)
    assert lines["SINK_GRID_AC"].count("grid_ac") == len(bench.GRID_DRAINS)


def grid_text(skip=None):
    lines = []
    for gate in (0.0, 0.1):
        for drain in (0, 0.1):
            if (gate, drain) != skip:
                lines.append(f"grid_dc {gate} {drain} {1e-9 * (1 + gate + drain)}")
            lines.append(f"grid_ac {gate} {drain} 2e-14 3e-14")
    return "Note: a note\n" + "\n".join(lines) + "\n"


def test_grid_rows(monkeypatch):
    monkeypatch.setattr(bench, "GRID_DRAINS", [0, 0.1])
    monkeypatch.setattr(bench, "GRID_GATE_STEP", 0.1)
    monkeypatch.setattr(bench, "GRID_GATE_TOP", 0.1)
    rows = bench.grid_rows(grid_text())
    assert rows[-1] == [0.1, 0.1, close(1.2e-9, 1e-9), 2e-14, 3e-14]
    assert len(rows) == 4
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.grid_rows(grid_text(skip=(0.1, 0.1)))
    with pytest.raises(bench.BenchError, match="points"):
        bench.grid_rows("\n".join(grid_text().splitlines()[:-2]))
    with pytest.raises(bench.BenchError):
        bench.grid_rows(grid_text().replace("3e-14", "3e-14x"))
    with pytest.raises(bench.BenchError):
        bench.grid_rows(grid_text().replace("2e-14 3e-14", "2e-14"))


def test_line_rows():
    column = [[0.0, 6e-8], [0.1, 5.9e-8]]
    assert bench.line_rows(column, [[0.0, 3e-10], [0.1, 2e-10]]) == [[0.0, 6e-8, 3e-10],
                                                                     [0.1, 5.9e-8, 2e-10]]
    with pytest.raises(bench.BenchError):
        bench.line_rows(column, [[0.0, 3e-10], [0.2, 2e-10]])
