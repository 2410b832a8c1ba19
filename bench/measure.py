#!/usr/bin/env python3
# ==============================================================================
# measure.py   figures of the race, column, rank and trim benches
# ==============================================================================
"""Turn the raw crossings and levels that a bench deck prints into the
figures that its rows judge.

Usage: python3 bench/measure.py race|column|trim|usage [LOG]
LOG defaults to $SIGNOFF_DIR/run.log. A missing or unreadable input is an
error (exit status 1), never a zero.
"""

import math
import os
import re
import sys

PERIOD = 10e-6
RACE = 8e-6
LATE = 0.5e-6        # a trip this long after the read edge still counts as late
COLUMNS = 8
# ngspice adds "from= ... to= ..." behind an averaging measure and "at= ..."
# behind a maximum or minimum
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+(from|at)=.*)?\s*$")
# CPU time from bench/cpu_time.sh and ngspice's rusage report, which every
# deck prints at its end; rusage's analysis time is wall-clock time
USAGE = {
    "cpu_s": re.compile(r"^ngspice_cpu_s = (\S+)", re.M),
    "analysis_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "timepoints": re.compile(r"^Transient timepoints = (\S+)", re.M),
    "rejected_timepoints": re.compile(r"^Rejected timepoints = (\S+)", re.M),
    "iterations": re.compile(r"^Transient iterations = (\S+)", re.M),
}


class MeasureError(Exception):
    pass


def parse_log(text):
    """name = number lines of a run log; a garbled number is an error."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or not match.group(1).startswith("r_"):
            continue
        name, word = match.group(1), match.group(2)
        try:
            number = float(word)
        except ValueError:
            raise MeasureError(f"{name}: '{word}' is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name}: '{word}' is not finite")
        values[name] = number
    return values


def usage(text):
    """CPU time, analysis time, timepoints and iterations of the run."""
    figures = {}
    for name, pattern in USAGE.items():
        found = pattern.findall(text)
        if not found:
            raise MeasureError(f"{name}: not in the run log")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name}: '{found[-1]}' is not a number") from None
    return figures


def need(values, name):
    if name not in values:
        raise MeasureError(f"{name} missing from the run log")
    return values[name]


def high(values, name):
    return need(values, name) > need(values, "r_vdd") / 2


def code(values, column):
    """Trim code of a column from its four pins, MSB first."""
    bits = [high(values, f"r_trim{4 * column + k}") for k in range(4)]
    return sum(bit << (3 - k) for k, bit in enumerate(bits))


def fired_alone(values, prefix, expected):
    """Only the expected column's latch set, the reference's not."""
    fired = [high(values, f"{prefix}{c}") for c in range(COLUMNS)]
    return all(fired[c] == (c == expected) for c in range(COLUMNS)) and not high(values, f"{prefix}ref")


def logic_reads(values, prefix, expected):
    """The logic's pins show valid, the expected winner, and neither none
    nor fault."""
    winner = sum(high(values, f"{prefix}winner{b}") << b for b in range(3))
    return (high(values, f"{prefix}valid") and not high(values, f"{prefix}none")
            and not high(values, f"{prefix}fault") and winner == expected)


def race(values):
    expected = int(need(values, "r_expected"))
    t_race = need(values, "r_t_race")
    fired = [high(values, f"r_win{c}") for c in range(COLUMNS)]
    ref_fired = high(values, "r_winref")
    figures = {
        "winner_ok": int(fired_alone(values, "r_win", expected) and logic_reads(values, "r_", expected)),
        "winners_latched": sum(fired) + int(ref_fired),
        "logic_winner": sum(high(values, f"r_winner{b}") << b for b in range(3)),
        "fault": int(high(values, "r_fault")),
        "cal_periods": (need(values, "r_t_cal_done") - need(values, "r_t_enable")) / PERIOD,
        "idd_avg_ua": -need(values, "r_idd_avg") * 1e6,
        "vbp_rise_mv": (need(values, "r_vbp_race_max") - need(values, "r_vbp_race_start")) * 1e3,
    }
    # the logic's pins, and the latch behind them
    if "r_t_decided" in values:
        figures["winner_delay_us"] = (values["r_t_decided"] - t_race) * 1e6
    if "r_t_win_expected" in values:
        figures["latch_delay_us"] = (values["r_t_win_expected"] - t_race) * 1e6

    trips = {c: values[f"r_trip{c}"] for c in range(COLUMNS) if f"r_trip{c}" in values}
    if "r_tripref" in values:
        trips["ref"] = values["r_tripref"]
    if expected in trips:
        others = [t for c, t in trips.items() if c != expected]
        if others:
            figures["lead_us"] = (min(others) - trips[expected]) * 1e6

    # reset residual before the race, and the kick as rst falls
    names = [str(c) for c in range(COLUMNS)] + ["ref"]
    for kind in ("residual", "kick"):
        lines = [need(values, f"r_{kind}_sum{name}") for name in names]
        for name, level in zip(names, lines):
            figures[f"sum{name}_{kind}_mv"] = level * 1e3
        figures[f"sum_{kind}_max_mv"] = max(lines) * 1e3
    for c in range(COLUMNS):
        figures[f"trim_code{c}"] = code(values, c)
    figures.update(idle(values))
    figures.update(one_cell(values))
    return figures


def in_race(values, name, t_race):
    """A detector trip within the race that starts at t_race, or None. The
    deck looks for the first trip from the race start on, which may lie in a
    later race."""
    t = values.get(name)
    return t if t is not None and t_race < t < t_race + RACE else None


def idle(values):
    """Every row off after calibration: the reference must win and the logic
    report none, with no fault."""
    t_race = need(values, "r_t_idle")
    figures = {"idle_none": int(high(values, "r_idle_none") and not high(values, "r_idle_valid")
                                and not high(values, "r_idle_fault"))}
    columns = [t for t in (in_race(values, f"r_idle_trip{c}", t_race) for c in range(COLUMNS))
               if t is not None]
    reference = in_race(values, "r_idle_tripref", t_race)
    figures["idle_ref_tripped"] = int(reference is not None)
    figures["idle_columns_tripped"] = len(columns)
    if reference is not None and columns:
        figures["idle_margin_us"] = (min(columns) - reference) * 1e6

    # The none decision's time: the reference's trip against the edge that
    # reads the latches. A trip just after that edge gives a negative margin.
    # Precharge starts on that edge, so a later trip belongs to a later race
    # and leaves the figure out, as does no trip at all.
    read = need(values, "r_t_idle_read")
    if not t_race < read <= t_race + RACE + LATE:
        raise MeasureError("the idle race's read edge is not at the race's end")
    trip = values.get("r_idle_tripref")
    if trip is not None and t_race < trip <= read + LATE:
        figures["idle_ref_trip_us"] = (trip - t_race) * 1e6
        figures["none_margin_us"] = (read - trip) * 1e6
    return figures


def one_cell(values):
    """One active cell in one column against an empty array and the
    reference's 1.5 units."""
    expected = int(need(values, "r_one_expected"))
    t_race = need(values, "r_t_one_race")
    figures = {"one_ok": int(fired_alone(values, "r_one_win", expected)
                             and logic_reads(values, "r_one_", expected))}
    trip = in_race(values, "r_one_trip", t_race)
    reference = in_race(values, "r_one_tripref", t_race)
    if trip is not None:
        figures["one_delay_us"] = (trip - t_race) * 1e6
        if reference is not None:
            figures["one_lead_us"] = (reference - trip) * 1e6
    return figures


def column(values):
    """Column 0 low against the reference high (a), then the other way (b)."""
    a_ok = not high(values, "r_win0_a") and high(values, "r_winref_a")
    b_ok = high(values, "r_win0_b") and not high(values, "r_winref_b")
    return {
        "rank_ok": int(a_ok and b_ok),
        "low_column_ok": int(a_ok),
        "high_column_ok": int(b_ok),
        "trim_code0": code(values, 0),
        "slope_mv_us": (need(values, "r_ramp_early") - need(values, "r_ramp_late")) * 1e3
        / ((need(values, "r_t_late") - need(values, "r_t_early")) * 1e6),
        "vbp_rise_mv": (need(values, "r_vbp_max") - need(values, "r_vbp_start")) * 1e3,
        "vbp_fall_mv": (need(values, "r_vbp_start") - need(values, "r_vbp_min")) * 1e3,
    }


def trim(values):
    """Threshold error of each column against the reference, in counts."""
    if need(values, "r_t_cal_done") >= need(values, "r_t_after"):
        raise MeasureError("calibration was not done before the five-row race")
    errors_before, errors_after, spacings = [], [], []
    t_after, t_six = need(values, "r_t_after"), need(values, "r_t_six")
    for c in range(COLUMNS):
        # trip times from the start of each race; six rows must trip sooner
        spacing = (need(values, f"r_after{c}") - t_after) - (need(values, f"r_six{c}") - t_six)
        if spacing <= 0:
            raise MeasureError(f"column {c}: six rows did not trip sooner than five")
        spacings.append(spacing)
        errors_before.append((need(values, f"r_before{c}") - need(values, "r_beforeref")) / spacing)
        errors_after.append((need(values, f"r_after{c}") - need(values, "r_afterref")) / spacing)
    figures = {
        "error_before_max": max(abs(e) for e in errors_before),
        "error_after_max": max(abs(e) for e in errors_after),
        "count_spacing_us": sum(spacings) / len(spacings) * 1e6,
    }
    # Empty race: no trimmed empty column may win, and the logic must report
    # none. Whether the reference (with its half unit) and any column tripped
    # in the race is printed as well.
    columns = [values[f"r_empty{c}"] for c in range(COLUMNS) if f"r_empty{c}" in values]
    figures["empty_none"] = int(high(values, "r_empty_none") and not high(values, "r_empty_valid"))
    figures["empty_ref_tripped"] = int("r_emptyref" in values)
    if "r_emptyref" in values:
        figures["empty_ref_trip_us"] = (values["r_emptyref"] - need(values, "r_t_empty")) * 1e6
    figures["empty_columns_tripped"] = len(columns)
    if "r_emptyref" in values and columns:
        figures["empty_margin_us"] = (min(columns) - values["r_emptyref"]) * 1e6
    for c in range(COLUMNS):
        figures[f"error_before{c}"] = errors_before[c]
        figures[f"error_after{c}"] = errors_after[c]
        figures[f"trim_code{c}"] = code(values, c)
    return figures


BENCHES = {"race": race, "column": column, "trim": trim, "usage": lambda values: {}}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        figures = BENCHES[argv[1]](parse_log(text))
        figures.update(usage(text))
    except (OSError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
