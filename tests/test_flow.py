# =============================================================================
# tests/test_flow.py  Flow reports and the gate netlist as SPICE
# =============================================================================
import importlib.util
import json
from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow import (activity_annotation, antenna_violations, kit_ports, route_violations, subckt,
                          total_power_uw, worst_of, worst_slack)

CASES = Path(__file__).parent / "cases" / "flow"
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Slack and power
# -----------------------------------------------------------------------------

def test_setup_and_hold_slack_are_told_apart():
    text = case("worst_slack.rpt")
    assert worst_slack(text, "max") == pytest.approx(88.8714)
    assert worst_slack(text, "min") == pytest.approx(0.3548)


@pytest.mark.parametrize("text", ["", "worst slack max INF\nworst slack min INF\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_slack_without_one_clean_line_fails(text):
    with pytest.raises(MeasureError):
        worst_slack(text, "max")


@pytest.mark.parametrize("slacks", [{"slow": 0.12, "fast": -0.03}, {"fast": -0.03, "slow": 0.12}])
def test_worst_corner_in_either_order(slacks):
    assert worst_of(slacks) == ("fast", -0.03)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_of({})


def test_total_power_in_microwatts():
    assert total_power_uw(case("power.rpt")) == pytest.approx(32.51447, rel=1e-6)


def test_power_row_that_does_not_add_up_fails():
    text = case("power.rpt").replace("3.251447e-05 100.0%", "6.502894e-05 100.0%")
    with pytest.raises(MeasureError):
        total_power_uw(text)


def test_power_report_without_total_fails():
    text = "\n".join(line for line in case("power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(MeasureError):
        total_power_uw(text)


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

def test_router_violations_from_the_last_iteration():
    assert route_violations(case("route.log"), case("route_drc.rpt")) == 2


def test_router_log_and_report_that_disagree_fail():
    with pytest.raises(MeasureError):
        route_violations(case("route.log"), "")


def test_router_log_without_a_count_fails():
    with pytest.raises(MeasureError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antenna_nets_counted():
    assert antenna_violations(case("antennas.log")) == 3


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n"
                                  "[INFO ANT-0001] Found 2 pin violations.\n"])
def test_antenna_log_missing_or_inconsistent_fails(text):
    with pytest.raises(MeasureError):
        antenna_violations(text)


# -----------------------------------------------------------------------------
# Gate netlist
# -----------------------------------------------------------------------------

def test_subcircuit_in_port_order_with_kit_pin_order():
    text = subckt(case("netlist.json"), "pair", kit_ports(KIT), ["clk", "a", "y"])
    assert text.splitlines() == [
        ".subckt pair clk a0 a1 y vdd vss",
        "xgate n6 a0 a1 vdd vss sg13g2_nand2_1",
        "xinvert y n6 vdd vss sg13g2_inv_1",
        "xload open_2_Y clk vdd vss sg13g2_inv_1",
        "xtie n7 vdd vdd vss sg13g2_inv_1",
        ".ends pair",
    ]


def test_port_order_that_misses_a_port_fails():
    with pytest.raises(MeasureError):
        subckt(case("netlist.json"), "pair", kit_ports(KIT), ["clk", "y"])


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(MeasureError):
        subckt(case("netlist.json"), "pair", kit_ports(KIT.replace("nand2", "nor2")), ["clk", "a", "y"])


def test_open_input_fails():
    netlist = json.loads(case("netlist.json"))
    del netlist["modules"]["pair"]["cells"]["gate"]["connections"]["B"]
    with pytest.raises(MeasureError):
        subckt(netlist, "pair", kit_ports(KIT), ["clk", "a", "y"])


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError):
        subckt(case("netlist.json")[:200], "pair", kit_ports(KIT), ["clk", "a", "y"])


# -----------------------------------------------------------------------------
# Activity
# -----------------------------------------------------------------------------

def test_every_pin_from_the_simulation():
    assert activity_annotation("Annotated 6773 pin activities.\nvcd          6773\nunannotated     0\n") == 6773


@pytest.mark.parametrize("text", ["", "vcd 6700\nunannotated 73\n", "vcd 0\nunannotated 0\n"])
def test_missing_or_partial_activity_fails(text):
    with pytest.raises(MeasureError):
        activity_annotation(text)


# -----------------------------------------------------------------------------
# Flow script
# -----------------------------------------------------------------------------

def load_script():
    spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).parent.parent / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_flow_without_its_rtl_fails(tmp_path, monkeypatch, capsys):
    script = load_script()
    monkeypatch.setattr(script, "RTL", tmp_path / "missing.sv")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert script.main(["run.py", str(tmp_path / "work")]) == 1
    assert "missing.sv is missing" in capsys.readouterr().err
