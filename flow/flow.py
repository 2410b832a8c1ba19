#!/usr/bin/env python3
# ==============================================================================
# flow.py   Routed treslide_ctrl, its slack, violations and current
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_DIR  = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = FLOW_HOME / "platforms" / "ihp-sg13g2"

LIBRARIES = {
    "SLOW_LIB":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "FAST_LIB":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "TYPICAL_LIB": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
SUPPLY_V         = {"typical": 1.2, "fast": 1.32}
VCD_SCOPE        = "treslide_ctrl_activity/dut"
MIN_ANNOTATED    = 95.0
CORNERS          = ("slow", "fast")
NO_PATH_NS       = 1e6


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_routed(text):
    """Slack of each corner, violations and area from the log of routed.tcl."""
    slack, found = {}, {}
    for line in text.splitlines():
        if not line.startswith("result:"):
            continue
        words = line.split()[1:]
        if not words:
            raise FlowError(f"empty result line: '{line}'")
        key, values = words[0], words[1:]
        if key == "slack" and len(values) == 3 and values[0] in CORNERS:
            setup, hold = (_number(value, f"{values[0]} slack") for value in values[1:])
            if max(abs(setup), abs(hold)) > NO_PATH_NS:
                raise FlowError(f"{values[0]} corner times no path")
            slack[values[0]] = (setup, hold)
        elif key in ("unrouted", "drc", "antenna") and len(values) == 1:
            found[key] = int(_number(values[0], key))
        elif key == "area" and len(values) == 2:
            found["area"] = _number(values[0], "area")
            found["cells"] = int(_number(values[1], "cells"))
        else:
            raise FlowError(f"unexpected result line: '{line}'")

    missing = [corner for corner in CORNERS if corner not in slack]
    missing += [key for key in ("unrouted", "drc", "antenna", "area") if key not in found]
    if missing:
        raise FlowError("routed.tcl gave no " + ", ".join(missing))
    return slack, found


def parse_power(text):
    """Total and leakage power in W of each corner, and the share of pins annotated from the VCD."""
    power, corner = {}, None
    annotated = unannotated = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["power:"]:
            if len(words) != 2 or words[1] not in SUPPLY_V or words[1] in power:
                raise FlowError(f"unexpected power line: '{line}'")
            corner = words[1]
            power[corner] = None
        elif words[:1] == ["Total"] and len(words) >= 5:
            if corner is None or power[corner] is not None:
                raise FlowError(f"Total line outside a corner's report: '{line}'")
            power[corner] = (_number(words[4], f"{corner} total power"),
                             _number(words[3], f"{corner} leakage power"))
        elif words[:1] == ["vcd"] and len(words) == 2:
            annotated = int(_number(words[1], "annotated pins"))
        elif words[:1] == ["unannotated"] and len(words) == 2:
            unannotated = int(_number(words[1], "unannotated pins"))
        elif "STA-1452" in line:
            raise FlowError("the VCD's clock period differs from the SDC's")

    missing = [corner for corner in SUPPLY_V if power.get(corner) is None]
    if missing:
        raise FlowError("report_power gave no Total line for " + ", ".join(missing))
    if annotated is None or unannotated is None:
        raise FlowError("report_activity_annotation gave no counts")
    share = 100.0 * annotated / max(annotated + unannotated, 1)
    if share < MIN_ANNOTATED:
        raise FlowError(f"only {share:.1f}% of the pins have activity from the VCD")
    for corner, (total, leakage) in power.items():
        if not 0.0 < leakage < total:
            raise FlowError(f"{corner} power: leakage {leakage} W against a total of {total} W")
    return power, share


def figures(routed_text, power_text):
    slack, found = parse_routed(routed_text)
    power, share = parse_power(power_text)
    return {
        "setup_slack_ns":         min(slack[corner][0] for corner in CORNERS),
        "hold_slack_ns":          min(slack[corner][1] for corner in CORNERS),
        "route_violations":       found["unrouted"] + found["drc"] + found["antenna"],
        "area_um2":               found["area"],
        "supply_current_ua":      power["typical"][0] / SUPPLY_V["typical"] * 1e6,
        "supply_current_fast_ua": power["fast"][0] / SUPPLY_V["fast"] * 1e6,
        "leakage_ua":             power["typical"][1] / SUPPLY_V["typical"] * 1e6,
        "power_uw":               power["typical"][0] * 1e6,
        "annotated_pins_pct":     share,
        "logic_cells":            found["cells"],
    }


def check_supplies():
    """The nominal voltage of each power corner's Liberty must be the one used for its current."""
    for corner, name in (("typical", "TYPICAL_LIB"), ("fast", "FAST_LIB")):
        path = PLATFORM / "lib" / LIBRARIES[name]
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise FlowError(f"cannot read {path}: {error}") from None
        found = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", text, re.M)
        if not found or _number(found.group(1), f"{path.name} nom_voltage") != SUPPLY_V[corner]:
            raise FlowError(f"{path.name} is not at {SUPPLY_V[corner]} V")


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def run(step, argv, log, environment=None, cwd=None):
    with open(log, "w") as stream:
        done = subprocess.run([str(word) for word in argv], stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, cwd=cwd, env=environment)
    if done.returncode != 0:
        raise FlowError(f"{step} exited with {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    cores = os.environ.get("NUM_CORES", "2")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    # Yosys's ABC hangs on a long TMPDIR.
    environment = os.environ | {"TMPDIR": "/tmp", "FLOW_HOME": str(FLOW_HOME)}

    check_supplies()

    # flow
    run("the OpenROAD flow",
        ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={orfs}", f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={cores}"],
        work / "orfs.log", environment, cwd=orfs)
    results = orfs / "results" / "ihp-sg13g2" / "treslide_ctrl" / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # activity
    run("iverilog", ["iverilog", "-g2012", "-o", work / "activity.vvp",
                     FLOW_DIR / "treslide_ctrl_activity.sv", results / "6_final.v",
                     PLATFORM / "verilog" / "sg13g2_stdcell.v"],
        work / "iverilog.log", environment)
    text = run("the activity run", ["vvp", "-n", work / "activity.vvp", f"+vcd={work / 'activity.vcd'}"],
               work / "activity.log", environment, cwd=work)
    if not re.search(r"^activity: \d+ decisions", text, re.M):
        raise FlowError(f"the activity run did not finish, see {work / 'activity.log'}")

    # reports
    environment |= {name: str(PLATFORM / "lib" / file) for name, file in LIBRARIES.items()}
    environment |= {"RESULTS_DIR": str(results), "WORK_DIR": str(work),
                    "FLOW_SDC": str(FLOW_DIR / "treslide_ctrl.sdc"),
                    "VCD_FILE": str(work / "activity.vcd"), "VCD_SCOPE": VCD_SCOPE}
    routed = run("routed.tcl", ["openroad", "-no_init", "-no_splash", "-exit", "-threads", cores,
                                FLOW_DIR / "routed.tcl"], work / "routed.log", environment)
    power = run("power.tcl", ["openroad", "-no_init", "-no_splash", "-exit", "-threads", cores,
                              FLOW_DIR / "power.tcl"], work / "power.log", environment)

    for name, value in figures(routed, power).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
