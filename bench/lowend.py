#!/usr/bin/env python3
# ==============================================================================
# lowend.py   idle and one-cell decisions of each mismatch seed
# ==============================================================================
"""Print the decision of the idle race and of the one-cell race, and the
reference's margin to the read edge, for every run of the race bench in a
`signoff sim` output folder.

Usage: python3 bench/lowend.py OUT
Runs are read from OUT/spec/race/CORNER_sample_N/run.log. A folder without
runs, or a run whose log is missing or holds no figures, is an error
(exit status 1); its row is still printed.
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RUN = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")


def decision(values, prefix, winner_bits=True):
    """What the logic's pins say after a race."""
    valid = measure.high(values, f"{prefix}valid")
    none = measure.high(values, f"{prefix}none")
    fault = measure.high(values, f"{prefix}fault")
    if fault:
        return "fault"
    if valid and none:
        return "valid and none"
    if none:
        return "none"
    if valid:
        if not winner_bits:
            return "valid"
        winner = sum(measure.high(values, f"{prefix}winner{b}") << b for b in range(3))
        return f"winner {winner}"
    return "no decision"


def read_run(folder):
    """Figures of one run: both decisions, whether each is right, and the
    margins."""
    log = folder / "run.log"
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error.strerror}") from None
    values = measure.parse_log(text)
    figures = measure.race(values)
    expected = int(measure.need(values, "r_one_expected"))
    return {
        "idle": decision(values, "r_idle_", winner_bits=False),
        "idle_ok": figures["idle_none"] == 1,
        "none_margin_us": figures.get("none_margin_us"),
        "one": decision(values, "r_one_"),
        "one_ok": figures["one_ok"] == 1,
        "one_expected": expected,
        "one_lead_us": figures.get("one_lead_us"),
    }


def runs(out):
    folder = pathlib.Path(out) / "spec" / "race"
    found = []
    if folder.is_dir():
        for path in sorted(folder.iterdir()):
            match = RUN.match(path.name)
            if path.is_dir() and match:
                found.append((match["corner"], int(match["seed"]), path))
    if not found:
        raise measure.MeasureError(f"no race runs on mismatch seeds in {folder}")
    return sorted(found)


def microseconds(value):
    return "none" if value is None else f"{value:.3f}"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = runs(argv[1])
    except measure.MeasureError as error:
        print(f"lowend: {error}", file=sys.stderr)
        return 1

    status = 0
    wrong = 0
    least = {}
    print(f"{'corner':<16} {'seed':>4}  {'idle race':<14} {'none margin us':>14}  "
          f"{'one-cell race':<14} {'one lead us':>11}")
    for corner, seed, folder in found:
        try:
            run = read_run(folder)
        except measure.MeasureError as error:
            print(f"{corner:<16} {seed:>4}  failed: {error}")
            status = 1
            continue
        idle = run["idle"] + ("" if run["idle_ok"] else " (wrong)")
        one = run["one"] + ("" if run["one_ok"] else " (wrong)")
        wrong += (not run["idle_ok"]) + (not run["one_ok"])
        # a reference that never tripped is the worst case
        margin = run["none_margin_us"]
        worst = float("-inf") if margin is None else margin
        least[corner] = min(least.get(corner, worst), worst)
        print(f"{corner:<16} {seed:>4}  {idle:<14} {microseconds(margin):>14}  "
              f"{one:<14} {microseconds(run['one_lead_us']):>11}")

    print(f"wrong_decisions = {wrong}")
    for corner, margin in least.items():
        text = "no reference trip" if margin == float("-inf") else f"{margin:.6g}"
        print(f"none_margin_least_us_{corner} = {text}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
