# =============================================================================
# tests/test_runtime.py  Bench run times from run folders
# =============================================================================
import os

from measure.runtime import bench_seconds, main


def make_run(root, bench, corner, seconds, log="run.log"):
    folder = root / "vco_adc" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (1000, 1000))
    os.utime(folder / log, (1000 + seconds, 1000 + seconds))


def test_seconds_add_up_per_bench(tmp_path):
    make_run(tmp_path, "tuning", "typ", 120)
    make_run(tmp_path, "tuning", "slow_cold", 180)
    make_run(tmp_path, "convert", "typ", 60, log="command.log")
    make_run(tmp_path, "convert", "slow_cold", 90, log="command.log")
    totals, counts = bench_seconds(tmp_path)
    assert totals == {"tuning": 300, "convert": 150}
    assert counts == {"tuning": 2, "convert": 2}


def test_no_runs_fail(tmp_path, capsys):
    assert main(["runtime", str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err
