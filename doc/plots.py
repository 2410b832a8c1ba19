#!/usr/bin/env python3
# ==============================================================================
# plots.py   Datasheet plots from a sign-off run
# ==============================================================================
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
TYPICAL = "tt_1p20V_27C"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: '{line.strip()}' is not a number") from None
    return values


def need(values, name, path):
    if name not in values or not math.isfinite(values[name]):
        raise PlotError(f"{path}: no figure {name}")
    return values[name]


def table(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}: '{line.strip()}' is not numbers") from None
        if len(row) != columns:
            raise PlotError(f"{path}: {len(row)} columns, {columns} expected")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)
    print(f"wrote doc/{name}")


# ------------------------------------------------------------------------------
# ramp and summing line of one race
# ------------------------------------------------------------------------------
def race_plot(spec):
    folder = spec / "model" / TYPICAL
    log = folder / "command.log"
    values = figures(log)
    predicted = need(values, "model_crossing_us", log)
    measured = need(values, "column_crossing_us", log)

    # wrdata writes a time column before every vector
    rows = table(folder / "column_race.txt", 6)
    start = 2.0
    time = [row[0] * 1e6 - start for row in rows]
    ramp = [row[1] for row in rows]
    line = [row[3] for row in rows]
    detector = [row[5] for row in rows]

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(time, ramp, label="ramp (sink gate)")
    axis.plot(time, line, label="summing line, count 5")
    axis.plot(time, detector, label="detector output", linewidth=0.8)
    axis.axvline(measured, color="grey", linestyle="--", linewidth=0.8,
                 label=f"detector trip {measured:.2f} us")
    axis.axvline(predicted, color="black", linestyle=":", linewidth=0.8,
                 label=f"model {predicted:.2f} us")
    axis.set_xlim(-0.5, 4.0)
    axis.set_xlabel("time from the race start (us)")
    axis.set_ylabel("V")
    axis.set_title("One race at tt, extracted column (model bench)", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    save(figure, "datasheet_race.png")


# ------------------------------------------------------------------------------
# trim error over the mismatch seeds
# ------------------------------------------------------------------------------
def trim_plot(spec):
    folders = sorted((spec / "trim").glob(f"{TYPICAL}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no trim samples in {spec / 'trim'}")
    before, after = [], []
    for folder in folders:
        log = folder / "post.log"
        values = figures(log)
        seed = int(folder.name.rsplit("_", 1)[1])
        for column in range(8):
            before.append((seed, need(values, f"error_before{column}", log)))
            after.append((seed, need(values, f"error_after{column}", log)))

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.scatter([s - 0.15 for s, _ in before], [e for _, e in before], s=10,
                 label="before trim (mid-code)")
    axis.scatter([s + 0.15 for s, _ in after], [e for _, e in after], s=10,
                 label="after trim")
    axis.axhline(0.5, color="red", linewidth=0.8)
    axis.axhline(-0.5, color="red", linewidth=0.8, label="limit after trim")
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("threshold error (counts)")
    axis.set_title(f"Column threshold error, {len(folders)} seeds at tt, extracted column",
                   fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "datasheet_trim.png")


# ------------------------------------------------------------------------------
# error rate against margin, model
# ------------------------------------------------------------------------------
def error_rate_plot(spec):
    """Rates of the model at counts 1, 5 and 10, rebuilt from each corner's
    block results, at tt and at ff, where the off switches leak most."""
    sys.path.insert(0, str(ROOT / "model"))
    import treslide_model as model

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner, style in (("tt_1p20V_27C", "-"), ("ff_1p32V_70C", "--")):
        path = spec / "model" / corner / "block_results.txt"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        try:
            race = model.Treslide(*model.read_results(path.read_text()))
            for count, colour in ((1, "tab:blue"), (5, "tab:green"), (10, "tab:red")):
                rates = race.error_rate(model.MARGINS, count)
                shown = [(m, r) for m, r in zip(model.MARGINS, rates) if r > 1e-30]
                axis.semilogy([m for m, _ in shown], [r for _, r in shown], style, color=colour,
                              marker="o", markersize=3, label=f"count {count}, {corner}")
        except model.ModelError as error:
            raise PlotError(f"{path}: {error}") from None
    axis.set_xlabel("margin between the two highest columns (counts)")
    axis.set_ylabel("error rate per decision")
    axis.set_title("Error rate after trim, model (mismatch, leakage, trim step, noise estimate)",
                   fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    save(figure, "datasheet_error_rate.png")


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else \
        ROOT / "build" / "signoff" / "treslide" / "spec"
    try:
        race_plot(spec)
        trim_plot(spec)
        error_rate_plot(spec)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
