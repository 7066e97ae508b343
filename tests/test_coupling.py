# =============================================================================
# tests/test_coupling.py  Ring pull from synthetic coupled rings
# =============================================================================
import math

import numpy as np
import pytest

from measure import MeasureError, coupling
from measure.wave import read
from ringwave import RAIL, STAGES, tap_waves, write_table

VDD = 1.2
VCM = 0.8
F0 = 1.8e6
DEPTH = 0.3
SLOPE = 2 * F0 * DEPTH / 200
STEP = 2e-9
RELEASE = 150e-9
STOP = 26.2e-6

# kicks and holds of benches/coupling.sp, in mV
SCHEDULE = [(0.0, 0.0), (1.0e-6, 30.0), (2.6e-6, 2.0), (12.6e-6, -30.0), (16.2e-6, 2.0)]


# -----------------------------------------------------------------------------
# Coupled rings
# -----------------------------------------------------------------------------

def input_at(time, schedule):
    starts = np.array([start for start, _ in schedule])
    values = np.array([vid for _, vid in schedule])
    return values[np.searchsorted(starts, time, side="right") - 1]


def ring_phases(time, vid, pull, harmonic, order, offset_hz, lag):
    """Phases in cycles of two rings whose difference obeys an Adler-type pull."""
    phase_a = np.zeros(time.size)
    phase_b = np.zeros(time.size)
    for k in range(1, time.size):
        if time[k - 1] < RELEASE:
            continue
        x = vid[k - 1] / 200
        difference = phase_a[k - 1] - phase_b[k - 1]
        force = (pull * math.sin(2 * math.pi * difference)
                 + harmonic * math.sin(2 * math.pi * order * difference))
        phase_a[k] = phase_a[k - 1] + STEP * (F0 * (1 + DEPTH * x) + offset_hz - force / 2)
        if time[k - 1] >= RELEASE + lag:
            phase_b[k] = phase_b[k - 1] + STEP * (F0 * (1 - DEPTH * x) + force / 2)
    return phase_a, phase_b


def ring_events(time, phase):
    count = int(phase[-1] * 2 * STAGES)
    events = np.interp(np.arange(1, count + 1), phase * 2 * STAGES, time)
    return events, np.arange(count) % STAGES


def record(folder, pull=0.0, harmonic=0.0, order=15, offset_hz=0.0, schedule=SCHEDULE, swap=False,
           lag=0.0):
    time = np.arange(0, STOP, STEP)
    vid = input_at(time, schedule)
    phases = ring_phases(time, vid, pull, harmonic, order, offset_hz, lag)
    if swap:
        phases = phases[::-1]

    names = ["time", "v(vdd)", "v(en)", "v(sp)", "v(sn)"]
    columns = [time, np.full_like(time, VDD), np.where(time > 50e-9, VDD, 0.0),
               VCM + vid / 2000, VCM - vid / 2000]
    for ring, phase in zip("ab", phases):
        events, taps = ring_events(time, phase)
        columns += tap_waves(time, events, taps, ramp=8e-9, level=RAIL)
        names += [f"v(xdut.tap{ring}{k})" for k in range(STAGES)]
    write_table(folder / "coupling.txt", names, columns)
    return folder


def measured(folder):
    return coupling.coupling(read(folder / "coupling.txt"))


@pytest.fixture(scope="module")
def unpulled(tmp_path_factory):
    return measured(record(tmp_path_factory.mktemp("unpulled")))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_no_pull_reads_near_zero(unpulled):
    assert unpulled["slope"] == pytest.approx(SLOPE, rel=0.01)
    assert abs(unpulled["pull"]) < 50
    assert unpulled["ripple"] < 100
    assert unpulled["lock_range_mv"] < 0.05
    assert not unpulled["locked"]
    assert unpulled["measured"] == pytest.approx(2 * SLOPE, rel=0.02)
    assert unpulled["predicted"] == pytest.approx(2 * SLOPE, rel=0.02)


def test_fundamental_pull_and_its_sign(tmp_path):
    result = measured(record(tmp_path, pull=4e3))
    assert result["pull"] == pytest.approx(4e3, rel=0.05)
    assert result["coupling"] == pytest.approx(4e3, rel=0.1)
    assert result["lock_range_mv"] == pytest.approx(2 * 4e3 / SLOPE, rel=0.1)
    assert abs(result["offset_mv"]) < 0.05

    opposite = measured(record(tmp_path, pull=-4e3))
    assert opposite["pull"] == pytest.approx(-4e3, rel=0.05)


def test_harmonic_pull_shows_as_ripple(tmp_path):
    result = measured(record(tmp_path, harmonic=2e3, order=15))
    assert result["ripple"] == pytest.approx(2e3, rel=0.15)
    assert abs(result["pull"]) < 200
    assert not result["locked"]


def test_lock_in_a_hold(tmp_path):
    result = measured(record(tmp_path, harmonic=20e3, order=15))
    assert result["locked"]
    assert result["lock_range_mv"] >= 2 * 2.0 * 0.95


def test_offset_sign(tmp_path):
    # ring A slower by one millivolt's worth, as offset_pct counts it
    result = measured(record(tmp_path, offset_hz=-SLOPE))
    assert result["offset_mv"] == pytest.approx(-1.0, abs=0.05)


def test_cycle_position():
    assert coupling.cycle_position(0, 1, 1) == 0
    assert coupling.cycle_position(1, -1, 1) == 1
    assert coupling.cycle_position(0, -1, 1) == 15
    assert coupling.cycle_position(14, 1, 1) == 14
    assert coupling.cycle_position(14, -1, 14) == 1
    assert coupling.cycle_position(1, 1, 14) == 14


def test_phase_counts_from_in_phase(unpulled, tmp_path):
    # ring B released a quarter period late starts a quarter cycle behind
    windows, _ = coupling.windows_of(read(record(tmp_path, lag=0.25 / F0) / "coupling.txt"))
    shift = windows[0].phase_start - unpulled["windows"][0].phase_start
    assert shift == pytest.approx(0.25, abs=0.005)


def test_figures_printed(unpulled, capsys):
    coupling.print_figures(unpulled)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    assert set(figures) >= {"slope_khz_per_mv", "pull_khz", "coupling_khz", "lock_range_mv"}
    assert float(figures["slope_khz_per_mv"]) == pytest.approx(SLOPE / 1e3, rel=0.01)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_swapped_rings_fail(tmp_path):
    with pytest.raises(MeasureError, match="swapped"):
        measured(record(tmp_path, swap=True))


def test_holds_in_phase_fail(tmp_path):
    schedule = [(0.0, 0.0), (1.0e-6, 30.0), (2.6e-6, 2.0), (12.6e-6, -30.0), (14.2e-6, 2.0)]
    with pytest.raises(MeasureError, match="apart"):
        measured(record(tmp_path, schedule=schedule))


def test_missing_record_fails(tmp_path):
    assert coupling.main(["coupling", str(tmp_path)]) == 1
    assert coupling.main(["coupling", str(tmp_path / "absent")]) == 2


def test_garbled_record_fails(tmp_path):
    (tmp_path / "coupling.txt").write_text(" time v(vdd)\n 0 1.2\n 1e-9 nan\n")
    assert coupling.main(["coupling", str(tmp_path)]) == 1


def test_broken_ring_fails(tmp_path):
    record(tmp_path)
    lines = (tmp_path / "coupling.txt").read_text().splitlines()
    column = lines[0].split().index("v(xdut.tapa7)")
    stuck = [lines[0]] + [" ".join(field if k != column else "0.0" for k, field in enumerate(line.split()))
                          for line in lines[1:]]
    (tmp_path / "coupling.txt").write_text("\n".join(stuck) + "\n")
    with pytest.raises(MeasureError):
        measured(tmp_path)
