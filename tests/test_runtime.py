# =============================================================================
# tests/test_runtime.py  Bench CPU time and memory from run folders
# =============================================================================
import os

import pytest

from measure import MeasureError
from measure.runtime import deck_usage, gather, main

DECK_LOG = """supply_ua = 1.17
Maximum ngspice program size =  300.5 MB.
Netlist loading time = 0.5
Subckt and Param expansion time = 8.5
Netlist parsing time = 1.0
Total analysis time (seconds) = {analysis}
"""


def make_run(root, bench, corner, wall, text, log="run.log", above=("vco_adc",)):
    folder = root.joinpath(*above, "spec", bench, corner)
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text(text)
    os.utime(folder / f"{log}.cmd", (1000, 1000))
    os.utime(folder / log, (1000 + wall, 1000 + wall))


def test_deck_cpu_adds_netlist_and_analysis_times():
    assert deck_usage(DECK_LOG.format(analysis=50.0)) == (60.0, 300.5)


def test_analysis_times_before_each_reset_add_up():
    text = DECK_LOG.format(analysis=50.0) + DECK_LOG.format(analysis=20.0).replace("300.5", "280")
    assert deck_usage(text) == (80.0, 300.5)


def test_cpu_memory_and_longest_run_per_bench(tmp_path):
    make_run(tmp_path, "tuning", "typ", 130, DECK_LOG.format(analysis=110.0))
    make_run(tmp_path, "tuning", "slow_cold", 200, DECK_LOG.format(analysis=170.0).replace("300.5", "410"))
    make_run(tmp_path, "convert", "typ", 3000, "restarts = 2\ncpu_minutes = 45.5\npeak_memory_mb = 1400\n",
             log="command.log")
    table = gather(tmp_path)
    assert table["tuning"] == [2, pytest.approx(300.0), 200, 410]
    assert table["convert"] == [1, pytest.approx(2730.0), 3000, 1400]


def test_fault_runs_are_listed_apart(tmp_path):
    make_run(tmp_path, "startup", "typ", 30, DECK_LOG.format(analysis=10.0))
    make_run(tmp_path, "startup", "typ", 30, DECK_LOG.format(analysis=10.0),
             above=("vco_adc", "faults", "dead_startup", "run"))
    assert set(gather(tmp_path)) == {"startup", "startup (dead_startup)"}


def test_log_without_usage_fails(tmp_path, capsys):
    make_run(tmp_path, "tuning", "typ", 130, "inl_pct = 0.1\n")
    with pytest.raises(MeasureError, match="Netlist loading time"):
        gather(tmp_path)
    assert main(["runtime", str(tmp_path)]) == 1


def test_command_without_usage_fails(tmp_path):
    make_run(tmp_path, "convert", "typ", 3000, "restarts = 2\n", log="command.log")
    with pytest.raises(MeasureError, match="cpu_minutes"):
        gather(tmp_path)


def test_no_runs_fail(tmp_path, capsys):
    assert main(["runtime", str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err


def test_a_layout_fault_log_is_not_a_simulation(tmp_path):
    make_run(tmp_path, "core", "typ", 60, DECK_LOG.format(analysis=10.0), above=("core",))
    fault = tmp_path / "core" / "faults" / "missing_contact"
    fault.mkdir(parents=True)
    (fault / "run.log.cmd").write_text("signoff lvs\n")
    (fault / "run.log").write_text("lvs: 1 net differs\n")
    assert set(gather(tmp_path)) == {"core"}
