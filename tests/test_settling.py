# =============================================================================
# tests/test_settling.py  Settling of the differential ring frequency
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError, settling
from measure.wave import read
from ringwave import RAIL, events_of, tap_waves, write_table

VDD = 1.2
VCM = 0.8
ENABLE = 100e-9
RELEASE = 400e-9
STEP = 3.0e-6
STOP = 6.0e-6
F0 = 1.2e6
DEPTH = 0.3

# fixed stage delays of up to 3 ns, as mismatch and tap wiring give
SKEW = np.random.default_rng(11).uniform(-3e-9, 3e-9, 15)


def settled_frequency(ring, vid):
    sign = 1 if ring == "a" else -1
    return F0 * (1 + sign * DEPTH * vid / 200.0)


def record(path, tau_wake=150e-9, tau_step=100e-9, first=-200.0, second=-150.0, skew=True):
    """Tap table of a wake-up at first, then a step to second at STEP."""
    time = np.arange(0, STOP, 1e-9)
    vid = np.where(time < STEP, first, second)
    names = ["time", "v(vdd)", "v(en)", "v(sp)", "v(sn)"]
    columns = [time, np.full_like(time, VDD), np.where(time > ENABLE, VDD, 0.0),
               VCM + vid / 2000, VCM - vid / 2000]
    for ring in "ab":
        start, final = settled_frequency(ring, first), settled_frequency(ring, second)

        def law(t, start=start, final=final):
            woken = start * (1 - 0.5 * np.exp(-(t - RELEASE) / tau_wake))
            stepped = final + (start - final) * np.exp(-np.clip(t - STEP, 0, None) / tau_step)
            return np.where(t < STEP, woken, stepped)

        events, taps = events_of(law, RELEASE, STOP)
        if skew:
            events = events + SKEW[taps]
        columns += tap_waves(time, events, taps, ramp=10e-9, level=RAIL)
        names += [f"v(xdut.tap{ring}{k})" for k in range(15)]
    write_table(path, names, columns)
    return path


def span():
    return 2 * (settled_frequency("a", 200) - settled_frequency("b", 200))


def expected(tau, step_share, tolerance):
    return tau * np.log(step_share / tolerance)


def test_known_step_settling(tmp_path):
    results = settling.record_settling(read(record(tmp_path / "tuning.txt")))
    assert [result["name"] for result in results] == ["wake-up at -200 mV", "-200 to -150 mV"]
    assert settling.fitted_span(results) == pytest.approx(span(), rel=1e-3)
    step = results[1]
    found = settling.settling_time(step["time"], step["error"], step["step"], 1e-3 * span(), step["latest"])
    assert found == pytest.approx(expected(100e-9, 1 / 8, 1e-3), rel=0.1)


def test_stage_skew_cancels(tmp_path):
    plain = settling.record_settling(read(record(tmp_path / "plain.txt", skew=False)))
    skewed = settling.record_settling(read(record(tmp_path / "skewed.txt")))
    for result in (plain[1], skewed[1]):
        late = result["time"] > STEP + 1.5e-6
        assert np.abs(result["error"][late]).max() < 1e-4 * span()


def test_late_step_settles_later(tmp_path):
    results = settling.record_settling(read(record(tmp_path / "late.txt", tau_step=200e-9)))
    rows = settling.settling_table(results, span(), (1e-3,))
    assert rows[1][1][0] == pytest.approx(expected(200e-9, 1 / 8, 1e-3), rel=0.1)


def test_wake_up_from_the_enable(tmp_path):
    results = settling.record_settling(read(record(tmp_path / "wake.txt", tau_wake=250e-9)))
    wake = results[0]
    found = settling.settling_time(wake["time"], wake["error"], wake["step"], 1e-2 * span(), wake["latest"])
    # half of a ring's own frequency, in both rings with opposite ratios, decays after the release
    share = 0.5 * (settled_frequency("a", -200) - settled_frequency("b", -200)) / span()
    assert found == pytest.approx(RELEASE - ENABLE + expected(250e-9, abs(share), 1e-2), rel=0.1)


def test_not_settled_before_its_reference(tmp_path):
    results = settling.record_settling(read(record(tmp_path / "slow.txt", tau_step=600e-9)))
    step = results[1]
    with pytest.raises(MeasureError, match="before the settled reference"):
        settling.settling_time(step["time"], step["error"], step["step"], 1e-4 * span(), step["latest"])
    assert settling.settling_table(results, span(), (1e-4,))[1][1] == [None]


@pytest.mark.parametrize("order", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_worst_of_each_kind(tmp_path, order):
    tables = [read(record(tmp_path / f"step{k}.txt", tau_step=tau)) for k, tau in enumerate(order)]
    results = [result for table in tables for result in settling.record_settling(table)]
    worst = settling.worst_by_kind(results, span(), (1e-3,))
    assert list(worst) == ["wake-up at -200 mV", "50 mV step"]
    assert worst["50 mV step"][0] == pytest.approx(expected(200e-9, 1 / 8, 1e-3), rel=0.1)


def test_lost_tap_fails(tmp_path):
    path = record(tmp_path / "tuning.txt")
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.tapb6)")
    rows = [line.split() for line in lines[1:]]
    for row in rows[len(rows) // 2:]:
        row[column] = "0.0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="broken"):
        settling.record_settling(read(path))


def test_garbled_record_fails(tmp_path, capsys):
    path = record(tmp_path / "tuning.txt")
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert settling.main(["settling", str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_one_input_has_no_span(tmp_path):
    results = settling.record_settling(read(record(tmp_path / "flat.txt", second=-200.0)))
    with pytest.raises(MeasureError, match="span"):
        settling.fitted_span(results)


def test_settled_from_its_first_estimate(tmp_path):
    results = settling.record_settling(read(record(tmp_path / "tuning.txt")))
    step = results[1]
    found = settling.settling_time(step["time"], step["error"], step["step"], 0.5 * span(), step["latest"])
    assert found == pytest.approx(step["time"][0] - step["step"])
    assert 0 < found < 0.4e-6
