# =============================================================================
# tests/test_core.py  Core bench figure from synthetic records
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError, core, post
from ringwave import RAIL, events_of, tap_waves, write_table

VDD = 1.2
VCM = 0.8
# the window opens WAKE_OPEN after en and holds one period of the slowest ring
STOP = 100e-9 + post.WAKE_OPEN + 1.6e-6
FREQUENCIES = {("a", 200): 1.30e6, ("b", 200): 0.70e6, ("a", -200): 0.66e6, ("b", -200): 1.25e6}


def record(folder):
    for name, vid in (("core_plus", 200), ("core_minus", -200)):
        time = np.arange(0, STOP, 1e-9)
        columns = [time, np.full_like(time, VDD), np.where(time > 100e-9, VDD, 0.0),
                   np.full_like(time, VCM + vid / 2000), np.full_like(time, VCM - vid / 2000)]
        names = ["time", "v(vdd)", "v(en)", "v(sp)", "v(sn)"]
        for ring in "ab":
            events, taps = events_of(lambda t, f=FREQUENCIES[ring, vid]: np.full_like(t, f), 150e-9, STOP)
            columns += tap_waves(time, events, taps, ramp=10e-9, level=RAIL)
            names += [f"v(xdut.tap{ring}{k})" for k in range(15)]
        write_table(folder / f"{name}.txt", names, columns)


def test_lowest_frequency(tmp_path, capsys):
    record(tmp_path)
    assert core.main(["core", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fmin_mhz"]) == pytest.approx(0.66, rel=2e-3)


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        core.lowest_frequency(tmp_path)
    assert core.main(["core", str(tmp_path)]) == 1


def test_garbled_table(tmp_path):
    record(tmp_path)
    lines = (tmp_path / "core_minus.txt").read_text().splitlines()
    lines[500] = lines[500].rsplit(maxsplit=3)[0]
    (tmp_path / "core_minus.txt").write_text("\n".join(lines) + "\n")
    assert core.main(["core", str(tmp_path)]) == 1
