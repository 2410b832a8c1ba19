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
# wrote model_tt.txt (extracted column, tt_1p20V_27C), and at count 6 in a
# later run of model/bench.py whose block results were the same
TT_COLUMN_CROSSING = 3.45041e-6
TT_COLUMN_CROSSING_ONE = 6.42019e-6
TT_COLUMN_CROSSING_SIX = 2.94456e-6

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


LSB = 1 / 8


def phi(x):
    return math.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def uniform_tail(low, high, sigma):
    """Mean of Q(x / sigma) for x uniform on low to high: the integral of Q is
    G(x) = x Q(x) - phi(x)."""
    def g(x):
        return x * tail(x) - phi(x)
    return sigma * (g(high / sigma) - g(low / sigma)) / (high - low)


def triangular_tail(margin, sigma, half):
    """Mean of Q((margin - x) / sigma) for x triangular on -half to half, the
    difference of two uniform residuals: the second integral of Q is
    H(x) = (x^2 + 1) Q(x) / 2 - x phi(x) / 2."""
    def h(x):
        return (x * x + 1) * tail(x) / 2 - x * phi(x) / 2
    return (sigma / half) ** 2 * (h((margin + half) / sigma) - 2 * h(margin / sigma)
                                  + h((margin - half) / sigma))


def ideal_level(units, leak=COLUMN_LEAK, density=DENSITY):
    """Trip jitter and inhibit delay of the ideal race at a level, in units of
    the trip's local change per unit."""
    _, s, excess = ideal_trip(units, leak=leak)
    per_unit = (ideal_trip(units - 1 / 16, leak=leak)[0]
                - ideal_trip(units + 1 / 16, leak=leak)[0]) * 8
    return density * math.sqrt(s / 2) / excess / per_unit, INHIBIT / per_unit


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
    # count 5: noise twice in each column, the mismatch of the 2k rows in which
    # each column's race differs from its calibration, a triangular residual,
    # and the five off rows of the worst pattern in the runner-up's favour
    density = 5e-13
    race = model.Treslide(*ideal(density=density))
    noise, window = ideal_level(6, density=density)
    unit_sigma = 0.02 * math.sqrt(2)
    shift = 5 * (LEAK_ONE - LEAK_TWO) / UNIT
    weights = [math.comb(5, k) * math.comb(5, 5 - k) / math.comb(10, 5) for k in range(6)]

    def expected(margin):
        total = 0.0
        for k, w_k in enumerate(weights):
            for j, w_j in enumerate(weights):
                sigma = math.sqrt((2 * k + 2 * j) * unit_sigma ** 2 + 4 * noise ** 2)
                total += w_k * w_j * triangular_tail(margin - window - shift, sigma, LSB)
        return total

    rates = race.error_rate([0.5, 0.75])
    assert rates[0] == close(expected(0.5), 0.02)
    assert rates[1] == close(expected(0.75), 0.02)


def test_error_rate_count_one_known_answer():
    # count 1: the sink gain of 4 sqrt(2) sigma(sink), one race row that lies
    # among the calibration rows or not (4 or 6 differing rows, even odds, each
    # column on its own), the race noise at two units, and nine off rows in the
    # runner-up's favour
    density = 5e-13
    race = model.Treslide(*ideal(density=density))
    calibration, _ = ideal_level(6, density=density)
    noise, window = ideal_level(2, leak=9 * LEAK_ONE, density=density)
    unit_sigma = 0.02 * math.sqrt(2)
    gain = 4 * math.sqrt(2) * 0.01 * math.sqrt(2)
    shift = 9 * (LEAK_ONE - LEAK_TWO) / UNIT

    def expected(margin):
        total = 0.0
        for top in (4, 6):
            for runner in (4, 6):
                sigma = math.sqrt(gain ** 2 + (top + runner) * unit_sigma ** 2
                                  + 2 * calibration ** 2 + 2 * noise ** 2)
                total += 0.25 * triangular_tail(margin - window - shift, sigma, LSB)
        return total

    assert race.error_rate([0.5, 0.75], count=1) == [close(expected(0.5), 0.02),
                                                     close(expected(0.75), 0.02)]


def test_error_rate_count_ten_sink_alone():
    # count 10 with every other term zeroed: no unit mismatch, no noise, an
    # inhibit delay of 1e-18 s and no off rows; what is left is the two sinks'
    # gain, 5 sqrt(2) sigma(sink), and the triangular trim residual
    scalars, tables = ideal(density=1e-24)
    tables["unit_mismatch"] = [[1, UNIT], [1, UNIT], [2, UNIT], [2, UNIT]]
    scalars["line_t_inh_s"] = scalars["line_t_det_s"] + 1e-18
    race = model.Treslide(scalars, tables)
    sigma = 5 * math.sqrt(2) * 0.01 * math.sqrt(2)
    for margin in (0.3, 0.5):
        assert race.error_rate([margin], count=10)[0] == close(
            triangular_tail(margin, sigma, LSB), 1e-3)
    # the residual alone would leave the sink's tail
    assert race.error_rate([0.5], count=10)[0] > 5 * tail(0.5 / sigma)


def test_race_terms_known_answer():
    race = model.Treslide(*ideal())
    sink_sigma = 0.01 * math.sqrt(2)
    for count, gain, shift, rows in (
            (1, 4, 9, {4: 0.5, 6: 0.5}),
            (5, 0, 5, {0: 1 / 252, 2: 25 / 252, 4: 100 / 252, 6: 100 / 252, 8: 25 / 252,
                       10: 1 / 252}),
            (9, 4, 1, {4: 0.5, 6: 0.5}),
            (10, 5, 0, {5: 1.0})):
        terms = race.race_terms(count)
        assert terms["gain"] == close(gain * math.sqrt(2) * sink_sigma, 1e-9)
        assert terms["leak_shift"] == close(shift * (LEAK_ONE - LEAK_TWO) / UNIT, 1e-9)
        assert terms["differing_rows"] == {d: close(w, 1e-9) for d, w in rows.items()}
    with pytest.raises(model.ModelError):
        race.race_terms(0)
    with pytest.raises(model.ModelError):
        race.race_terms(11)


def test_decisions_known_answer():
    race = model.Treslide(*ideal())
    unit_sigma = 0.02 * math.sqrt(2)
    sink_sigma = 0.01 * math.sqrt(2)
    calibration, _ = ideal_level(6)
    found = race.decisions()

    # none: every row off, the empty column holding ones against a reference of
    # zeros; it reads 1 + u units against 1.5 and must stay behind
    none = found["none"]
    noise, window = ideal_level(1.5)
    shift = 10 * (LEAK_ONE - LEAK_TWO) / UNIT
    sigma = math.sqrt((5 * sink_sigma) ** 2 + 5 * unit_sigma ** 2 + calibration ** 2 + noise ** 2)
    low = 0.5 - shift - window
    assert none["leak_shift"] == close(shift, 1e-9)
    assert none["reference_sigma"] == close(sigma, 0.005)
    assert none["column_sigma"] == close(sigma, 0.005)
    assert none["sigma"] == close(math.sqrt(2) * sigma, 0.005)
    assert none["margin"] == close(low, 1e-3)
    assert none["lines"] == 8

    def column_fails(shared):
        return uniform_tail(low - shared, low + LSB - shared, sigma)

    single = uniform_tail(low, low + LSB, math.sqrt(2) * sigma)
    assert none["single_rate"] == close(single, 0.03)
    # eight columns with the reference's half of the variance shared
    steps, top = 4000, 12 + low / sigma
    width = (top + 12) / steps
    rate = 0.0
    for k in range(steps + 1):
        z = -12 + k * width
        share = (1 if k in (0, steps) else 4 if k % 2 else 2) / 3
        rate += (share * width * math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
                 * (1 - (1 - column_fails(z * sigma)) ** 8))
    assert none["rate"] == close(rate, 0.03)
    assert single < none["rate"] < 1 - (1 - single) ** 8

    # one against none: the column of one active cell and zeros elsewhere reads
    # 2 - u units against the reference of zeros, whose active row leaks
    one = found["one"]
    noise, window = ideal_level(2.0)
    shift = LEAK_ONE / UNIT
    shared = math.sqrt((4 * sink_sigma) ** 2 + 5 * unit_sigma ** 2 + calibration ** 2
                       + noise ** 2)
    high = 0.5 - shift - window
    assert one["leak_shift"] == close(-shift, 1e-9)
    assert one["reference_sigma"] == close(shared, 0.005)
    assert one["margin"] == close(high - LSB, 1e-3)
    assert one["lines"] == 1
    # the active row lies among the calibration rows or not: 4 or 6 differing rows
    rate = sum(0.5 * uniform_tail(high - LSB, high, math.sqrt(
        shared ** 2 + (4 * sink_sigma) ** 2 + rows * unit_sigma ** 2 + calibration ** 2
        + noise ** 2)) for rows in (4, 6))
    assert one["rate"] == close(rate, 0.03)
    assert one["single_rate"] == one["rate"]


def test_any_line_wins_known_answers():
    own, margin = 0.1, 0.3
    margins = [(w, margin + LSB * j / 200) for j, w in
               enumerate([(0.5 if j in (0, 200) else 1.0) / 200 for j in range(201)])]
    # mismatch in the columns alone: eight independent chances
    p = uniform_tail(margin, margin + LSB, own)
    assert model.any_line_wins(8, margins, own, 0.0) == close(1 - (1 - p) ** 8, 1e-4)
    assert model.any_line_wins(1, margins, own, 0.0) == close(p, 1e-4)
    # one line: the shared and own terms add in variance
    for shared in (0.05, 0.2):
        assert model.any_line_wins(1, margins, own, shared) == close(
            uniform_tail(margin, margin + LSB, math.hypot(own, shared)), 1e-4)
    # at no margin, lines of correlation 1/2 all lose with the orthant chance
    # 1/4 + asin(1/2) / (2 pi) = 1/3 for two lines, and 1/8 + 3 asin(1/2) / (4 pi)
    # = 1/4 for three
    assert model.any_line_wins(2, [(1.0, 0.0)], own, own) == close(2 / 3, 1e-4)
    assert model.any_line_wins(3, [(1.0, 0.0)], own, own) == close(3 / 4, 1e-4)
    # correlation 0.8: 3/4 - asin(0.8) / (2 pi) for two lines
    assert model.any_line_wins(2, [(1.0, 0.0)], own, 2 * own) == close(
        0.75 - math.asin(0.8) / (2 * math.pi), 1e-4)


@pytest.mark.parametrize("lines, margins, own, shared", [
    (0, [(1.0, 0.3)], 0.1, 0.1), (8, [(1.0, 0.3)], 0.0, 0.1), (8, [(1.0, 0.3)], 0.1, -0.1),
    (8, [(0.5, 0.3)], 0.1, 0.1), (8, [(1.0, 0.3)], 1e-6, 0.1)])
def test_any_line_wins_bad_input_fails(lines, margins, own, shared):
    with pytest.raises(model.ModelError):
        model.any_line_wins(lines, margins, own, shared)


def test_line_leakage_from_the_pattern():
    one, two = 3.0, 1.0
    # a weight 1 on an active row sources, a mismatched cell leaks through one
    # off switch, a zero on an inactive row through two
    assert model.line_leakage([1] * 10, [1] * 10, one, two) == (10, 0.0)
    assert model.line_leakage([1] * 10, [0] * 10, one, two) == (0, 10 * one)
    assert model.line_leakage([0] * 10, [1] * 10, one, two) == (0, 10 * one)
    assert model.line_leakage([0] * 10, [0] * 10, one, two) == (0, 10 * two)
    weights = [1, 1, 0, 0, 1, 0, 1, 0, 0, 0]
    rows = [1, 0, 1, 0, 1, 1, 0, 0, 0, 0]
    assert model.line_leakage(weights, rows, one, two) == (2, 4 * one + 4 * two)
    with pytest.raises(model.ModelError):
        model.line_leakage([1] * 9, [1] * 9, one, two)
    with pytest.raises(model.ModelError):
        model.line_leakage([2] + [1] * 9, [1] * 10, one, two)


@pytest.mark.parametrize("leak_one, leak_two", [(LEAK_ONE, LEAK_TWO), (LEAK_TWO, LEAK_ONE)])
def test_worst_patterns_both_orders(leak_one, leak_two):
    scalars, tables = ideal()
    scalars["leak_one_a"], scalars["leak_two_a"] = leak_one, leak_two
    race = model.Treslide(scalars, tables)
    # two columns: the off rows favour the runner-up by whichever pattern leaks more
    for count in (1, 5, 10):
        assert race.race_terms(count)["leak_shift"] == close(
            (10 - count) * abs(leak_one - leak_two) / UNIT, 1e-9)
    found = race.decisions()
    if leak_one > leak_two:
        # the empty column holds ones on its ten off rows, the reference zeros;
        # the single column holds zeros elsewhere, the reference's active row leaks
        assert found["none"]["leak_shift"] == close(10 * (leak_one - leak_two) / UNIT, 1e-9)
        assert found["one"]["leak_shift"] == close(-leak_one / UNIT, 1e-9)
    else:
        # zeros leak more: no pattern of the empty column beats the reference's
        # zeros, and the single column is weakest with ones on its off rows
        assert found["none"]["leak_shift"] == 0
        assert found["one"]["leak_shift"] == close((8 * leak_one - 9 * leak_two) / UNIT, 1e-9)


def test_leakage_moves_the_rates_the_right_way():
    scalars, tables = ideal()
    base = model.Treslide(scalars, tables)
    scalars["leak_one_a"] = 2 * LEAK_ONE
    more = model.Treslide(scalars, tables)
    # more leakage through one off switch favours the runner-up, the empty
    # columns and the reference of one against none
    base_rate, base_decisions = base.error_rate([0.5], count=1)[0], base.decisions()
    more_decisions = more.decisions()
    assert more.error_rate([0.5], count=1)[0] > 2 * base_rate
    assert more_decisions["none"]["rate"] > 2 * base_decisions["none"]["rate"]
    assert more_decisions["one"]["rate"] > base_decisions["one"]["rate"]
    scalars["leak_one_a"], scalars["leak_two_a"] = LEAK_ONE, 2 * LEAK_TWO
    less = model.Treslide(scalars, tables)
    assert less.error_rate([0.5], count=1)[0] < base_rate
    assert less.decisions()["none"]["rate"] < base_decisions["none"]["rate"]


def test_error_rate_falls_with_margin():
    race = model.Treslide(*ideal())
    rates = race.error_rate()
    assert 0 < rates[0] < 0.5
    assert all(later < sooner for sooner, later in zip(rates, rates[1:]))
    # at a margin of the inhibit window and the five off rows' leakage the two
    # columns are even
    window = race.race_terms()["window"]
    even = window + 5 * (LEAK_ONE - LEAK_TWO) / UNIT
    assert race.error_rate([even])[0] == close(0.5, 1e-6)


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


def test_tt_spacing_agrees_with_the_transistors():
    # the drawn column alone spaces its trips at counts 5 and 6 as the model
    # does, 0.506 us against 0.514 us
    race = model.Treslide(*model.read_results(TT_RESULTS.read_text()))
    assert race.crossing(6) == close(TT_COLUMN_CROSSING_SIX, 0.05)
    assert race.count_spacing() == close(TT_COLUMN_CROSSING - TT_COLUMN_CROSSING_SIX, 0.05)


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


def test_crossings_in_count_order():
    bench.check_crossings({1: 6.4e-6, 5: 3.45e-6, 6: 2.94e-6})
    with pytest.raises(bench.BenchError, match="sooner"):
        bench.check_crossings({1: 6.4e-6, 5: 2.94e-6, 6: 3.45e-6})
    with pytest.raises(bench.BenchError, match="sooner"):
        bench.check_crossings({1: 3.0e-6, 5: 3.45e-6, 6: 2.94e-6})
