# ==============================================================================
# test_lowend.py   known answers for bench/lowend.py
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "bench"))
import lowend  # noqa: E402
import measure  # noqa: E402

RACE_LOG = HERE / "cases" / "race_good.log"
SCRIPT = HERE.parent / "bench" / "lowend.py"


def run_folder(out, corner, seed, text=None):
    folder = out / "spec" / "race" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(RACE_LOG.read_text() if text is None else text)
    return folder


def edit(text, name, value):
    """The log with one figure's value replaced."""
    lines = [f"{name} = {value}" if line.split()[:1] == [name] else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def run_script(out):
    return subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True, text=True)


# decisions
def test_decision_known_answers():
    values = measure.parse_log(RACE_LOG.read_text())
    assert lowend.decision(values, "r_idle_", winner_bits=False) == "none"
    assert lowend.decision(values, "r_one_") == "winner 3"
    values["r_one_fault"] = 1.2
    assert lowend.decision(values, "r_one_") == "fault"
    values["r_one_fault"], values["r_one_valid"] = 0.0, 0.0
    assert lowend.decision(values, "r_one_") == "no decision"


def test_read_run_known_answer(tmp_path):
    run = lowend.read_run(run_folder(tmp_path, "fs_1p32V_70C", 1))
    assert run["idle"] == "none" and run["idle_ok"]
    assert run["one"] == "winner 3" and run["one_ok"]
    assert run["none_margin_us"] == pytest.approx(1.5, rel=1e-9)
    assert run["one_lead_us"] == pytest.approx(0.8, rel=1e-9)


def test_wrong_decisions_are_counted(tmp_path):
    text = edit(RACE_LOG.read_text(), "r_idle_fault", "1.2")
    text = edit(text, "r_one_winner1", "0.0")
    run_folder(tmp_path, "ff_1p32V_70C", 1, text)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "fault (wrong)" in result.stdout
    assert "winner 1 (wrong)" in result.stdout
    assert "wrong_decisions = 2" in result.stdout.splitlines()


# least margin of a corner
def test_least_margin_in_both_orders(tmp_path):
    for first, second in ((8.38e-5, 8.43e-5), (8.43e-5, 8.38e-5)):
        out = tmp_path / f"run_{first}"
        text = RACE_LOG.read_text()
        run_folder(out, "fs_1p32V_70C", 1, edit(text, "r_idle_tripref", first))
        run_folder(out, "fs_1p32V_70C", 2, edit(text, "r_idle_tripref", second))
        result = run_script(out)
        assert result.returncode == 0
        assert "none_margin_least_us_fs_1p32V_70C = 0.2" in result.stdout.splitlines()


def test_reference_that_never_tripped_is_the_least(tmp_path):
    text = RACE_LOG.read_text()
    run_folder(tmp_path, "tt_1p20V_27C", 1, text)
    lines = [line for line in text.splitlines() if not line.startswith("r_idle_tripref")]
    run_folder(tmp_path, "tt_1p20V_27C", 2, "\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "none_margin_least_us_tt_1p20V_27C = no reference trip" in result.stdout.splitlines()


# missing or garbled input
def test_no_runs_fails(tmp_path):
    assert run_script(tmp_path).returncode == 1
    (tmp_path / "spec" / "race" / "tt_1p20V_27C").mkdir(parents=True)
    assert run_script(tmp_path).returncode == 1


def test_missing_or_garbled_log_fails(tmp_path):
    run_folder(tmp_path, "tt_1p20V_27C", 1)
    (run_folder(tmp_path, "tt_1p20V_27C", 2) / "run.log").unlink()
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "failed" in result.stdout

    out = tmp_path / "garbled"
    run_folder(out, "tt_1p20V_27C", 1, edit(RACE_LOG.read_text(), "r_one_valid", "1.2x"))
    assert run_script(out).returncode == 1

    out = tmp_path / "crashed"
    run_folder(out, "tt_1p20V_27C", 1, "Circuit: treslide race\nngspice: exit code -11\n")
    assert run_script(out).returncode == 1


def test_runs_are_read_in_corner_and_seed_order(tmp_path):
    for corner, seed in (("tt_1p20V_27C", 2), ("fs_1p32V_70C", 10), ("fs_1p32V_70C", 9)):
        run_folder(tmp_path, corner, seed)
    order = [(corner, seed) for corner, seed, _ in lowend.runs(tmp_path)]
    assert order == [("fs_1p32V_70C", 9), ("fs_1p32V_70C", 10), ("tt_1p20V_27C", 2)]
