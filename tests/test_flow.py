# ==============================================================================
# test_flow.py   known answers for flow/flow.py
# ==============================================================================
import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).parent
CASES = HERE / "cases"

spec = importlib.util.spec_from_file_location("ctrl_flow", HERE.parent / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTED = (CASES / "flow_routed.log").read_text()
POWER = (CASES / "flow_power.log").read_text()


def with_slack(text, slow, fast):
    """The routed log with the two slack lines replaced."""
    lines = []
    for line in text.splitlines():
        if line.startswith("result: slack slow"):
            line = "result: slack slow {} {}".format(*slow)
        elif line.startswith("result: slack fast"):
            line = "result: slack fast {} {}".format(*fast)
        lines.append(line)
    return "\n".join(lines)


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


def power_sections(text):
    """The power log split into its head and the report of each corner, in order."""
    head, sections = [], []
    for line in text.splitlines():
        if line.startswith("power: "):
            sections.append([line])
        elif sections:
            sections[-1].append(line)
        else:
            head.append(line)
    return head, sections


def joined(head, sections):
    return "\n".join(head + [line for section in sections for line in section])


# known answers
def test_known_answer():
    figures = flow.figures(ROUTED, POWER)
    assert figures["setup_slack_ns"] == pytest.approx(1597.2085520843393, rel=1e-12, abs=0)
    assert figures["hold_slack_ns"] == pytest.approx(0.11653111808840322, rel=1e-12, abs=0)
    assert figures["route_violations"] == 0
    assert figures["area_um2"] == pytest.approx(7361.0208, rel=1e-9, abs=0)
    assert figures["logic_cells"] == 528
    assert figures["power_uw"] == pytest.approx(0.7253458, rel=1e-6, abs=0)
    # 0.7253458 uW at 1.2 V
    assert figures["supply_current_ua"] == pytest.approx(0.60445483, rel=1e-6, abs=0)
    # 0.9707329 uW at 1.32 V
    assert figures["supply_current_fast_ua"] == pytest.approx(0.73540371, rel=1e-6, abs=0)
    # 0.08798125 uW of leakage at 1.2 V
    assert figures["leakage_ua"] == pytest.approx(0.073317708, rel=1e-6, abs=0)
    assert figures["annotated_pins_pct"] == pytest.approx(100.0, rel=1e-12, abs=0)


def test_violations_add_up():
    text = ROUTED.replace("result: drc 0", "result: drc 3")
    assert flow.figures(text, POWER)["route_violations"] == 3
    text = text.replace("result: antenna 0", "result: antenna 2")
    text = text.replace("result: unrouted 0", "result: unrouted 1")
    assert flow.figures(text, POWER)["route_violations"] == 6


# corners of the power report
def test_power_corners_read_by_name_in_either_order():
    head, sections = power_sections(POWER)
    assert [section[0] for section in sections] == ["power: typical", "power: fast"]
    figures = flow.figures(ROUTED, joined(head, sections[::-1]))
    assert figures["supply_current_ua"] == pytest.approx(0.60445483, rel=1e-6, abs=0)
    assert figures["supply_current_fast_ua"] == pytest.approx(0.73540371, rel=1e-6, abs=0)
    assert figures["leakage_ua"] == pytest.approx(0.073317708, rel=1e-6, abs=0)


def test_power_corner_names_swapped():
    text = POWER.replace("power: typical", "power: @").replace("power: fast", "power: typical")
    figures = flow.figures(ROUTED, text.replace("power: @", "power: fast"))
    # fast report's 0.9707329 uW at 1.2 V, typical report's 0.7253458 uW at 1.32 V
    assert figures["supply_current_ua"] == pytest.approx(0.80894408, rel=1e-6, abs=0)
    assert figures["supply_current_fast_ua"] == pytest.approx(0.54950439, rel=1e-6, abs=0)
    assert figures["leakage_ua"] == pytest.approx(0.15290458, rel=1e-6, abs=0)


@pytest.mark.parametrize("corner", ["typical", "fast"])
def test_missing_power_corner_fails(corner):
    head, sections = power_sections(POWER)
    kept = [section for section in sections if section[0] != f"power: {corner}"]
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, joined(head, kept))


def test_corner_label_lost_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, without(POWER, "power: fast"))
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, without(POWER, "power: typical"))


@pytest.mark.parametrize("label", ["power: slow", "power: typical", "power:", "power: fast extra"])
def test_bad_corner_label_fails(label):
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, POWER.replace("power: fast", label))


def test_garbled_leakage_fails():
    text = POWER.replace("8.798125e-08 7.253458e-07 100.0%", "8.79x125e-08 7.253458e-07 100.0%")
    assert text != POWER
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, text)


def test_leakage_above_total_fails():
    text = POWER.replace("8.798125e-08 7.253458e-07 100.0%", "8.798125e-07 7.253458e-07 100.0%")
    assert text != POWER
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, text)


def test_supplies_match_the_libraries(monkeypatch, tmp_path):
    if not (flow.PLATFORM / "lib").is_dir():
        pytest.fail(f"no platform libraries under {flow.PLATFORM}")
    flow.check_supplies()
    monkeypatch.setattr(flow, "SUPPLY_V", {"typical": 1.2, "fast": 1.2})
    with pytest.raises(flow.FlowError):
        flow.check_supplies()
    monkeypatch.setattr(flow, "PLATFORM", tmp_path)
    with pytest.raises(flow.FlowError):
        flow.check_supplies()


# worst of two corners
@pytest.mark.parametrize("slow, fast", [((5.0, 0.4), (7.0, -0.2)), ((7.0, -0.2), (5.0, 0.4))])
def test_worst_corner_in_both_orders(slow, fast):
    figures = flow.figures(with_slack(ROUTED, slow, fast), POWER)
    assert figures["setup_slack_ns"] == pytest.approx(5.0, rel=1e-12, abs=0)
    assert figures["hold_slack_ns"] == pytest.approx(-0.2, rel=1e-12, abs=0)


def test_negative_setup_keeps_its_sign():
    figures = flow.figures(with_slack(ROUTED, (-1.5, 0.3), (2.0, 0.1)), POWER)
    assert figures["setup_slack_ns"] == pytest.approx(-1.5, rel=1e-12, abs=0)


# missing or garbled input
@pytest.mark.parametrize("start", ["result: slack fast", "result: slack slow", "result: drc",
                                   "result: antenna", "result: unrouted", "result: area"])
def test_missing_routed_result_fails(start):
    with pytest.raises(flow.FlowError):
        flow.figures(without(ROUTED, start), POWER)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(with_slack(ROUTED, ("0.3x", 0.1), (1.0, 0.1)), POWER)


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(with_slack(ROUTED, (1e+30, 0.1), (1.0, 0.1)), POWER)


def test_unknown_result_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED + "\nresult: slack typical 1.0 1.0\n", POWER)


@pytest.mark.parametrize("start", ["Total", "vcd", "unannotated"])
def test_missing_power_line_fails(start):
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, without(POWER, start))


def test_sparse_annotation_fails():
    text = POWER.replace("unannotated     0", "unannotated   200")
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, text)


def test_clock_period_mismatch_fails():
    text = POWER + "\n[WARNING STA-1452] clock clk vcd period 1000.000 differs from SDC clock period 2000.000\n"
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, text)


def test_empty_inputs_fail():
    with pytest.raises(flow.FlowError):
        flow.figures("", POWER)
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTED, "")
