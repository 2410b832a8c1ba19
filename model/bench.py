#!/usr/bin/env python3
# ==============================================================================
# bench.py   block runs of the treslide model at one corner
# ==============================================================================
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import treslide_model as model  # noqa: E402

DECKS = HERE / "decks"
MISMATCH_SEEDS = [1, 2, 3, 4]
PARALLEL = 2
LINE_VOLTAGE = 0.15        # summing line while it waits for its crossing (V)
SINK_DRAIN = 0.3           # sink drain of the gate sweep, saturated (V)
LINE_LOW, LINE_HIGH = 0.03, 0.12
RAMP_OFF = 0.0             # sink gate of the column current and line runs (V)
DETECTOR_LEAD = 20e-9      # trip level taken this long before the detector output
COUNT = 5
COLUMN_UNITS = COUNT + model.MID_CODE / model.TRIM_STEPS
ROWS_FIVE = "low low low low low high high high high high"
ROWS_ONE = "low high high high high high high high high high"
ROWS_SIX = "low low low low low low high high high high"
COLUMN_STOP = {"column": "6u", "column_one": "13u", "column_six": "6u"}
RATE_COUNTS = [1, 5, 10]   # counts of the two-column error rate at a margin of 0.5 count
RATE_MARGIN = 0.5

# sink grid: drain levels (V), gate levels (V) and the ac frequency (Hz)
GRID_DRAINS = [0, 0.005, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.12, 0.15, 0.2,
               0.3, 0.45, 0.7]
GRID_GATE_STEP = 0.005
GRID_GATE_TOP = 0.4
GRID_FREQUENCY = 1e5

# The signoff netlist holds the column alone when it is extracted, so the
# shared blocks and the lone unit come from the project's schematics.
SCHEMATIC_BLOCKS = ["treslide_cell", "treslide_trim", "treslide_latch", "treslide_bias",
                    "treslide_ramp", "treslide_inhibit"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# ngspice reports most failures on lines of their own and goes on
FAILURE = re.compile(r"^\s*(error\b|.*\bfailed!|.*timestep too small|.*too few parameters"
                     r"|.*unknown subckt|.*simulation interrupted)", re.I)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
def column_lines(text):
    """Lines of the treslide_column subcircuit, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", "treslide_column"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise BenchError("the netlist holds no complete treslide_column")


def column_is_extracted(lines):
    """A flat column holds no instance of the project's blocks."""
    for line in lines:
        words = line.split("*", 1)[0].split()
        if words and words[0][0] in "xX" and any(w.startswith("treslide_") for w in words[1:]):
            return False
    return True


def block_includes(text, root):
    """Schematics of the blocks that the netlist leaves out, one include each."""
    defined = {line.split()[1] for line in text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    lines = []
    for name in SCHEMATIC_BLOCKS:
        if name in defined:
            continue
        path = root / "ip" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def sink_size(lines):
    """Width and length of the column's sink, the one nFET gated by ramp."""
    found = []
    for line in lines:
        words = line.split("*", 1)[0].split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == "ramp":
            size = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if "w" not in size or "l" not in size:
                raise BenchError(f"sink without w or l: {line.strip()}")
            found.append((size["w"], size["l"]))
    if len(found) != 1:
        raise BenchError(f"{len(found)} nFETs gated by ramp in treslide_column, one expected")
    return found[0]


def mismatch_header(text, process, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines, swapped, seeded = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == ".lib" and words[1].endswith("MOSlv.lib"):
            if words[2] != f"mos_{process}":
                raise BenchError(f"unexpected MOS section in the header: {line}")
            line = f"{words[0]} {words[1]} mos_{process}_mismatch"
            swapped += 1
        if line.startswith(".option") and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeded += 1
        lines.append(line)
    if swapped != 1 or seeded != 1:
        raise BenchError("the header has no single lv MOS section and seed option")
    return "\n".join(lines) + "\n"


def sink_grid(width, length):
    """Netlist, operating-point and ac lines of the sink grid deck."""
    netlist, op, ac = [], [], []
    for k, drain in enumerate(GRID_DRAINS):
        netlist += [f"Xd{k:<7d} d{k:<7d} gate      0   0  sg13_lv_nmos w={width} l={length} ng=1",
                    f"Vd{k:<7d} d{k:<7d} 0         dc {drain} ac 1",
                    f"Xg{k:<7d} g{k:<7d} gateac    0   0  sg13_lv_nmos w={width} l={length} ng=1",
                    f"Vg{k:<7d} g{k:<7d} 0         dc {drain}"]
        op += [f"  let current = -i(vd{k})",
               f'  echo "grid_dc $&level {drain} $&current"']
        ac += [f"  let capacitance = -imag(i(vd{k})) / (2 * pi * {GRID_FREQUENCY:g})",
               f"  let coupling = imag(i(vg{k})) / (2 * pi * {GRID_FREQUENCY:g})",
               f'  echo "grid_ac $&level {drain} $&capacitance $&coupling"']
    return {"SINK_GRID": "\n".join(netlist), "SINK_GRID_OP": "\n".join(op),
            "SINK_GRID_AC": "\n".join(ac), "GATE_STEP": GRID_GATE_STEP,
            "GATE_TOP": GRID_GATE_TOP + GRID_GATE_STEP / 2, "FREQUENCY": f"{GRID_FREQUENCY:g}"}


def grid_rows(text):
    """gate, drain, current, drain capacitance and gate coupling of every grid
    point that the sink deck echoes; a point without both parts is an error."""
    parts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("grid_dc", "grid_ac"):
            continue
        expected = 4 if words[0] == "grid_dc" else 5
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"sink grid: '{line.strip()}' is not numbers") from None
        if len(numbers) != expected - 1 or not all(math.isfinite(v) for v in numbers):
            raise BenchError(f"sink grid: '{line.strip()}' is not {expected - 1} finite numbers")
        key = (round(numbers[0], 6), numbers[1])
        parts.setdefault(key, {})[words[0]] = numbers[2:]
    rows = []
    for (gate, drain), found in sorted(parts.items()):
        if set(found) != {"grid_dc", "grid_ac"}:
            raise BenchError(f"sink grid: gate {gate} V, drain {drain} V lacks a part")
        rows.append([gate, drain] + found["grid_dc"] + found["grid_ac"])
    points = len(GRID_DRAINS) * (round(GRID_GATE_TOP / GRID_GATE_STEP) + 1)
    if len(rows) != points:
        raise BenchError(f"sink grid: {len(rows)} points, {points} expected")
    return rows


def line_rows(column, leak):
    """Column current and one off cell's leakage on one line-voltage sweep."""
    if [row[0] for row in column] != [row[0] for row in leak]:
        raise BenchError("the column and off-cell sweeps do not share their line levels")
    return [[voltage, current, off] for (voltage, current), (_, off) in zip(column, leak)]


# ------------------------------------------------------------------------------
# deck output
# ------------------------------------------------------------------------------
def figures(text):
    """name = number lines that a deck echoes; a garbled number is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} is {match.group(2)}")
        values.setdefault(match.group(1), []).append(value)
    return values


def one(values, name):
    if name not in values:
        raise BenchError(f"{name} missing from the deck's output")
    return values[name][-1]


def check_log(text, name):
    for line in text.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"{name}: {line.strip()}")
    if "Total analysis time" not in text:
        raise BenchError(f"{name}: the run did not finish")


def read_table(path, columns):
    """Rows of an ngspice wrdata file with one shared scale."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"^[-+.\d]", words[0]):
            continue
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"{path.name}: '{line.strip()}' is not numbers") from None
        if len(row) != columns or not all(math.isfinite(v) for v in row):
            raise BenchError(f"{path.name}: '{line.strip()}' is not {columns} finite numbers")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path.name} holds no rows")
    return rows


def check_crossings(crossings):
    """The drawn column's trips at counts 1, 5 and 6 must come sooner at each
    higher count."""
    trips = [crossings[count] for count in sorted(crossings)]
    if any(later >= sooner for sooner, later in zip(trips, trips[1:])):
        raise BenchError("the column's trips must come sooner at a higher count: "
                         + ", ".join(f"count {count} {crossings[count] * 1e6:.4g} us"
                                     for count in sorted(crossings)))


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
class Run:
    def __init__(self, name, template, values):
        self.name, self.template, self.values = name, template, values
        self.cpu = 0.0
        self.text = ""


def write_deck(folder, run):
    text = (DECKS / run.template).read_text()
    for key, value in run.values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{run.template}: {', '.join(sorted(set(left)))} not filled")
    path = folder / f"{run.name}.sp"
    path.write_text(text)
    return path


def run_all(folder, runs):
    """Run decks, PARALLEL at a time, and take each one's own CPU time.

    stderr goes to a file of its own, because ngspice's notes there would
    otherwise land inside the figure lines that a deck echoes."""
    waiting, active = list(runs), {}
    try:
        while waiting or active:
            while waiting and len(active) < PARALLEL:
                run = waiting.pop(0)
                deck = write_deck(folder, run)
                log = open(folder / f"{run.name}.log", "w")
                errors = open(folder / f"{run.name}.err", "w")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                           stdout=log, stderr=errors)
                active[process.pid] = (run, process, log, errors)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in active:
                continue
            run, process, log, errors = active.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            errors.close()
            run.cpu = usage.ru_utime + usage.ru_stime
            run.text = (folder / f"{run.name}.log").read_text(errors="replace")
            error_text = (folder / f"{run.name}.err").read_text(errors="replace")
            if process.returncode != 0:
                raise BenchError(f"{run.name}: ngspice exited with {process.returncode}")
            check_log(run.text + "\n" + error_text, run.name)
    finally:
        # a failed deck stops the runs still going, which this bench started
        for run, process, log, errors in active.values():
            process.kill()
            process.wait()
            log.close()
            errors.close()


def blocks(folder, header, netlist, process, temperature):
    """Run every block deck and gather the block results."""
    text = netlist.read_text()
    lines = column_lines(text)
    width, length = sink_size(lines)
    blocks_path = folder / "blocks.spice"
    blocks_path.write_text(block_includes(text, pathlib.Path.cwd()))
    common = {"HEADER": header, "NETLIST": netlist, "BLOCKS": blocks_path, "DECKS": DECKS,
              "SINK_W": width, "SINK_L": length, "V_SUM": LINE_VOLTAGE,
              "V_SINK_DRAIN": SINK_DRAIN, "V_LOW": LINE_LOW, "V_HIGH": LINE_HIGH,
              "V_RAMP_OFF": RAMP_OFF,
              "LEAD": DETECTOR_LEAD}

    # operating points first, the others take their levels
    devices = Run("devices", "devices.sp", common)
    column = Run("column", "column.sp", dict(common, ROWS=ROWS_FIVE, RUN="column",
                                             STOP=COLUMN_STOP["column"]))
    column_one = Run("column_one", "column.sp", dict(common, ROWS=ROWS_ONE, RUN="column_one",
                                                     STOP=COLUMN_STOP["column_one"]))
    column_six = Run("column_six", "column.sp", dict(common, ROWS=ROWS_SIX, RUN="column_six",
                                                     STOP=COLUMN_STOP["column_six"]))
    ramp = Run("ramp", "ramp.sp", common)
    sink = Run("sink", "sink.sp", dict(common, **sink_grid(width, length)))
    run_all(folder, [devices, column, column_one, column_six, ramp, sink])
    device_values = figures(devices.text)
    levels = dict(common, V_SIX=one(device_values, "v_six"), V_VBP=one(device_values, "vbp_v"),
                  V_DETECT=one(device_values, "v_detect"))

    line = Run("sumline", "sumline.sp", levels)
    noise = Run("noise", "noise.sp", levels)
    mismatch = []
    for seed in MISMATCH_SEEDS:
        path = folder / f"header_mismatch{seed}.spice"
        path.write_text(mismatch_header(pathlib.Path(header).read_text(), process, seed))
        mismatch.append(Run(f"mismatch{seed}", "mismatch.sp", dict(levels, HEADER=path)))
    runs = [devices, column, column_one, column_six, ramp, sink, line, noise] + mismatch
    run_all(folder, [line, noise] + mismatch)

    scalars = {"temperature_c": temperature,
               "unit_current_a": one(device_values, "unit_a"),
               "column_current_a": one(device_values, "column_a"),
               "unit_vbp_v": one(device_values, "vbp_v"),
               "leak_one_a": one(device_values, "leak_one_a"),
               "leak_two_a": one(device_values, "leak_two_a"),
               "sink_drain_v": SINK_DRAIN,
               "line_units": COLUMN_UNITS,
               "line_gate_v": RAMP_OFF,
               "line_hold_v": LINE_VOLTAGE,
               "line_lead_s": DETECTOR_LEAD,
               "line_low_v": LINE_LOW,
               "line_high_v": LINE_HIGH}
    ramp_values = figures(ramp.text)
    scalars["replica_v"] = one(ramp_values, "replica_v")
    line_values = figures(line.text)
    for name in ["low", "high", "det", "win", "inh"]:
        scalars[f"line_t_{name}_s"] = one(line_values, f"line_t_{name}_s")
    scalars["line_v_trip"] = one(line_values, "line_v_trip")

    noise_values = figures(noise.text)
    if one(noise_values, "noise_ok") != 1:
        raise BenchError("noise: the column's devices make no noise in .noise")

    tables = {
        "unit_bias": read_table(folder / "unit_bias.txt", 3),
        "sink_gate": read_table(folder / "sink_gate.txt", 2),
        "sink_grid": grid_rows(sink.text),
        "column_line": line_rows(read_table(folder / "column_line.txt", 2),
                                 read_table(folder / "leak_line.txt", 2)),
        "ramp": read_table(folder / "ramp_race.txt", 3),
        "noise": read_table(folder / "noise_spectrum.txt", 2),
        "unit_mismatch": [], "sink_mismatch": [],
    }
    tables["unit_bias"] = [row[1:] for row in tables["unit_bias"]]
    race_start = one(ramp_values, "t_race")
    tables["ramp"] = [[t - race_start, v, b] for t, v, b in tables["ramp"] if t >= race_start]
    for seed, run in zip(MISMATCH_SEEDS, mismatch):
        values = figures(run.text)
        for name in ["unit_mismatch", "sink_mismatch"]:
            samples = values.get(f"{name}_a", [])
            if len(samples) != 16:
                raise BenchError(f"mismatch{seed}: {len(samples)} {name} samples, 16 expected")
            tables[name] += [[seed, value] for value in samples]

    crossings = {count: one(figures(run.text), "column_crossing_s")
                 for count, run in ((COUNT, column), (1, column_one), (COUNT + 1, column_six))}
    check_crossings(crossings)
    return scalars, tables, crossings, runs, column_is_extracted(lines)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in
               ["DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "TEMP"]}
    except KeyError as missing:
        print(f"model: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    folder = pathlib.Path(env["DIR"])
    try:
        scalars, tables, crossings, runs, extracted = blocks(
            folder, env["HEADER"], pathlib.Path(env["NETLIST"]), env["PROCESS"],
            float(env["TEMP"]))
        (folder / "block_results.txt").write_text(model.write_results(
            scalars, tables, f"treslide model block results, {env['CORNER']}, "
                             f"written by model/bench.py"))
        race = model.Treslide(*model.read_results((folder / "block_results.txt").read_text()))
        predicted = {count: race.crossing(count) for count in range(1, 11)}
        noise_volts, noise_counts = race.noise()
        rates = race.error_rate()
        count_terms = {count: race.race_terms(count) for count in RATE_COUNTS}
        count_rates = {count: race.error_rate([RATE_MARGIN], count)[0] for count in RATE_COUNTS}
        decisions = race.decisions()
        spacing = race.count_spacing()
        spacing_code10 = race.count_spacing(code=10)
    except (OSError, BenchError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    level = "extracted" if extracted else "schematic"
    print(f"note: treslide_column is the {level} netlist, the other blocks are schematics")
    print("note: noise figures are estimates from .noise, ngspice has no periodic noise")
    print("note: the none and one-against-none error rates are estimates from the model, "
          "with the off-switch leakage of the worst pattern; none is the chance that any of "
          f"the {model.COLUMNS} empty columns beats the reference, whose terms they share")
    print("note: column_spacing_us is the drawn column's trip at count 5 less its trip at "
          "count 6, alone against stand-in columns, beside the model's count_spacing_us")
    results = {
        "column_extracted": int(extracted),
        "column_crossing_us": crossings[COUNT] * 1e6,
        "model_crossing_us": predicted[COUNT] * 1e6,
        "crossing_offset_pct": (predicted[COUNT] / crossings[COUNT] - 1) * 100,
        "crossing_error_pct": abs(predicted[COUNT] / crossings[COUNT] - 1) * 100,
        "column_crossing_one_us": crossings[1] * 1e6,
        "model_crossing_one_us": predicted[1] * 1e6,
        "crossing_offset_one_pct": (predicted[1] / crossings[1] - 1) * 100,
        "crossing_error_one_pct": abs(predicted[1] / crossings[1] - 1) * 100,
        "unit_current_na": race.unit_current * 1e9,
        "unit_sigma_pct": race.unit_sigma * 100,
        "unit_slope_mv": race.unit_slope * 1e3,
        "column_leak_na": race.leakage * 1e9,
        "leak_one_switch_na": race.leak_one * 1e9,
        "leak_two_switches_na": race.leak_two * 1e9,
        "sink_sigma_pct": race.sink_sigma * 100,
        "sink_slope_mv": race.sink_slope(COLUMN_UNITS * race.unit_current) * 1e3,
        "replica_mv": race.replica * 1e3,
        "ramp_slope_mv_us": race.ramp_slope * 1e-3,
        "line_cap_ff": race.line_capacitance * 1e15,
        "line_cap_bare_ff": race.bare_capacitance * 1e15,
        "trip_mv": race.trip * 1e3,
        "latch_delay_ns": race.latch_delay * 1e9,
        "inhibit_delay_ns": race.inhibit_delay * 1e9,
        "vbp_excursion_mv": race.vbp_excursion * 1e3,
        "noise_mv_rms": noise_volts * 1e3,
        "noise_count_rms": noise_counts,
        "count_spacing_us": spacing * 1e6,
        "count_spacing_code10_us": spacing_code10 * 1e6,
        "column_crossing_six_us": crossings[COUNT + 1] * 1e6,
        "model_crossing_six_us": predicted[COUNT + 1] * 1e6,
        "crossing_offset_six_pct": (predicted[COUNT + 1] / crossings[COUNT + 1] - 1) * 100,
        "column_spacing_us": (crossings[COUNT] - crossings[COUNT + 1]) * 1e6,
        "spacing_offset_pct": (spacing / (crossings[COUNT] - crossings[COUNT + 1]) - 1) * 100,
    }
    for count, value in predicted.items():
        results[f"crossing_count{count}_us"] = value * 1e6
    for margin, rate in zip(model.MARGINS, rates):
        results[f"error_rate_m{margin:.2f}".replace(".", "p")] = rate
    results["error_rate_at_1count"] = rates[model.MARGINS.index(1.0)]
    for count in RATE_COUNTS:
        terms = count_terms[count]
        results[f"count{count}_gain_sigma_units"] = terms["gain"]
        results[f"count{count}_leak_shift_units"] = terms["leak_shift"]
        results[f"count{count}_race_noise_units"] = terms["race_noise"]
        results[f"count{count}_window_units"] = terms["window"]
        name = f"error_rate_count{count}_m{RATE_MARGIN:.2f}".replace(".", "p")
        results[name] = count_rates[count]
    for name, terms in decisions.items():
        results[f"{name}_gain_sigma_ln_pct"] = terms["gain_ln"] * 100
        results[f"{name}_gain_sigma_units"] = terms["gain"]
        results[f"{name}_rows_sigma_units"] = terms["rows"]
        results[f"{name}_calibration_noise_units"] = terms["calibration_noise"]
        results[f"{name}_race_noise_units"] = terms["race_noise"]
        results[f"{name}_leak_shift_units"] = terms["leak_shift"]
        results[f"{name}_reference_sigma_units"] = terms["reference_sigma"]
        results[f"{name}_column_sigma_units"] = terms["column_sigma"]
        results[f"{name}_sigma_units"] = terms["sigma"]
        results[f"{name}_margin_units"] = terms["margin"]
        results[f"{name}_margin_sigma"] = terms["margin_sigma"]
        results[f"{name}_lines"] = terms["lines"]
        results[f"{name}_single_line_rate_estimate"] = terms["single_rate"]
        results[f"{name}_error_rate_estimate"] = terms["rate"]
    for run in runs:
        results[f"cpu_s_{run.name}"] = run.cpu
    results["cpu_s"] = sum(run.cpu for run in runs)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
