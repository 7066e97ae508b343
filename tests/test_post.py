# =============================================================================
# tests/test_post.py  Bench figures from synthetic records
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, post, transient
from measure.wave import read
from ringwave import RAIL, events_of, tap_waves, write_table

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.2
VCM = 0.8
F0 = 1.8e6
DEPTH = 1 / 3
BEND = 0.01


def ring_a(vid):
    x = vid / 200.0
    return F0 * (1 + DEPTH * x + BEND * x**3) * 1.01


def ring_b(vid):
    return F0 * (1 - DEPTH * vid / 200.0)


def record(tmp_path, name, schedule, stop, step=1e-9, supply=None, law_a=None):
    """Tap waveforms of both rings over an input schedule of (start, mV)."""
    time = np.arange(0, stop, step)
    starts = np.array([start for start, _ in schedule])
    values = np.array([vid for _, vid in schedule])

    def vid_at(t):
        return values[np.searchsorted(starts, t, side="right") - 1]

    columns = [time, np.full_like(time, VDD) if supply is None else supply(time),
               np.where(time > 100e-9, VDD, 0.0)]
    vid = vid_at(time)
    columns += [VCM + vid / 2000, VCM - vid / 2000]
    names = ["time", "v(vdd)", "v(en)", "v(sp)", "v(sn)"]
    laws = (("a", law_a or (lambda v, t: ring_a(v))), ("b", lambda v, t: ring_b(v)))
    for ring, law in laws:
        events, taps = events_of(lambda t: law(vid_at(t), t), 150e-9, stop)
        columns += tap_waves(time, events, taps, ramp=10e-9, level=RAIL)
        names += [f"v(xdut.tap{ring}{k})" for k in range(15)]
    write_table(tmp_path / f"{name}.txt", names, columns)
    return tmp_path


def figures(capsys, bench, folder):
    assert post.main(["post", bench, str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in out.splitlines() if " = " in line and not line.startswith("#")}


WINDOW = 1.0e-6
DC_ENABLE = 100e-9


def timeline(inputs, wake, step, late=1.0, window=WINDOW):
    """Input schedule and record length of a deck whose windows open late times later."""
    edge = DC_ENABLE + late * wake + window
    schedule = [(0.0, inputs[0])]
    for vid in inputs[1:]:
        schedule.append((edge, vid))
        edge += late * step + window
    return schedule, edge


def test_tuning_figures(tmp_path, capsys):
    inputs = np.linspace(-200, 200, 9)
    schedule, stop = timeline(inputs, post.WAKE_OPEN, post.STEP_OPEN)
    folder = record(tmp_path, "tuning", schedule, stop)
    found = figures(capsys, "tuning", folder)

    difference = np.array([ring_a(v) - ring_b(v) for v in inputs])
    line = difference[0] + (difference[-1] - difference[0]) * (inputs + 200) / 400
    assert found["inl_pct"] == pytest.approx(100 * np.max(np.abs(difference - line)) / (difference[-1] - difference[0]), rel=2e-3)
    every = [law(v) for v in inputs for law in (ring_a, ring_b)]
    assert found["fmin_mhz"] == pytest.approx(min(every) / 1e6, rel=1e-3)
    assert found["fmax_mhz"] == pytest.approx(max(every) / 1e6, rel=1e-3)
    assert found["offset_pct"] == pytest.approx(100 * (ring_a(0) - ring_b(0)) / (difference[-1] - difference[0]), rel=2e-3)


def test_offset_sign_and_size(tmp_path, capsys):
    schedule, stop = timeline([0.0, 200.0], post.MID_WAKE_OPEN, post.SCALE_OPEN)
    folder = record(tmp_path, "offset", schedule, stop)
    found = figures(capsys, "offset", folder)
    middle = ring_a(0) - ring_b(0)
    full = ring_a(200) - ring_b(200)
    assert found["offset_pct"] == pytest.approx(100 * middle / (2 * (full - middle)), rel=2e-3)
    assert found["offset_pct"] > 0


def test_supply_shift_of_a_known_gain_step(tmp_path, capsys):
    # ring a runs 0.5% fast once the supply has stepped up by 100 mV
    steps, stop = timeline([200.0, -200.0] * 3, post.WAKE_OPEN, post.FULL_STEP_OPEN)

    def supply(time):
        return np.where(time < steps[2][0], VDD, np.where(time < steps[4][0], VDD + 0.1, VDD - 0.1))

    def stepped(vid, time):
        return ring_a(vid) * np.where(supply(time) > VDD + 0.05, 1.005, 1.0)

    folder = record(tmp_path, "supply", steps, stop, supply=supply, law_a=stepped)
    found = figures(capsys, "supply", folder)
    span = (ring_a(200) - ring_b(200)) - (ring_a(-200) - ring_b(-200))
    assert found["shift_pct"] == pytest.approx(100 * 0.005 * ring_a(200) / span, rel=2e-2)


def test_supply_outside_its_range_fails(tmp_path, capsys):
    steps, stop = timeline([200.0, -200.0] * 3, post.WAKE_OPEN, post.FULL_STEP_OPEN)
    folder = record(tmp_path, "supply", steps, stop, supply=lambda t: np.where(t < steps[2][0], VDD, 1.42))
    assert post.main(["post", "supply", str(folder)]) == 1
    assert "outside its range" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    folder = record(tmp_path, "offset", *timeline([0.0, 200.0], post.MID_WAKE_OPEN, post.SCALE_OPEN))
    text = (folder / "offset.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (folder / "offset.txt").write_text("\n".join(text))
    assert post.main(["post", "offset", str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["post", "tuning", str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Whole-converter record
# -----------------------------------------------------------------------------

PERIOD = 100e-9
ENABLE = 200e-9
RELEASE = 960e-9


SCHEDULE = [(0.0, 200.0), (2.4e-6, -200.0), (3.8e-6, 0.0)]


def convert_record(tmp_path, drop=None, rail_tau=0.1e-6, tune_tau=0.15e-6, ring_tau=0.1e-6, enable=ENABLE,
                   clock_start=250e-9, schedule=SCHEDULE, stop=4.4e-6, release=RELEASE, speed=1.0):
    """A whole-converter record whose rings start 0.3 us after enable, 20% fast, settling with ring_tau.

    speed scales both rings' frequencies, as a corner does.
    """
    step = 1e-9
    time = np.arange(0, stop, step)
    starts = np.array([start for start, _ in schedule])
    values = np.array([vid for _, vid in schedule])

    def vid_at(t):
        return values[np.searchsorted(starts, t, side="right") - 1]

    vid = vid_at(time)
    awake = np.clip(time - enable, 0, None)
    rail = 0.85 * (1 - np.exp(-awake / rail_tau))
    current = 3e-6 * (1 - np.exp(-awake / tune_tau))
    clock_phase = ((time - clock_start) % PERIOD) / PERIOD
    clock = np.where((time >= clock_start) & (clock_phase < 0.5), VDD, 0.0)
    edges = clock_start + PERIOD * np.arange(int((time[-1] - clock_start) / PERIOD) + 1)

    names = ["time", "v(vdd)", "i(vdd)", "v(en)", "v(clk)", "v(sp)", "v(sn)", "v(rst_n)", "v(xdut.rail)",
             "v(xdut.xcore.itune_a)", "v(xdut.xcore.tune_a)",
             "v(xdut.xcore.itune_b)", "v(xdut.xcore.tune_b)"]
    x = vid / 200.0
    columns = [time, np.full_like(time, VDD), np.full_like(time, -100e-6), np.where(time > enable, VDD, 0.0),
               clock, VCM + vid / 2000, VCM - vid / 2000, np.where(time > release, VDD, 0.0), rail,
               0.5 + 1e4 * current * (1 + x / 3), np.full_like(time, 0.5),
               0.5 + 1e4 * current * (1 - x / 3), np.full_like(time, 0.5)]
    flag_columns = []
    ring_start = enable + 0.3e-6
    for ring, law in (("a", ring_a), ("b", ring_b)):
        events, taps = events_of(lambda t: speed * law(vid_at(t)) * (1 + 0.2 * np.exp(-(t - ring_start) / ring_tau)),
                                 ring_start, time[-1])
        columns += tap_waves(time, events, taps, ramp=10e-9, level=RAIL)
        names += [f"v(xdut.tap{ring}{k})" for k in range(15)]
        for tap in range(15):
            arrived = events[taps == tap] + 3e-9
            flag = np.zeros_like(time)
            for n in range(1, len(edges)):
                if ((arrived > edges[n - 1]) & (arrived <= edges[n])).sum() % 2:
                    flag[(time >= edges[n] + 1e-9) & (time < edges[n] + PERIOD)] = VDD
            if drop == (ring, tap):
                flag[(time > 1.63e-6) & (time < 2.33e-6)] = 0.0
            flag[time < release] = 0.0
            flag_columns.append(flag)
    names += [f"v(x{ring}{k})" for ring in "ab" for k in range(15)]
    write_table(tmp_path / "convert.txt", names, columns + flag_columns)
    return tmp_path


def test_convert_figures(tmp_path, capsys):
    found = figures(capsys, "convert", convert_record(tmp_path))
    # tuning current is latest: 0.15 us * ln 100 against 0.3 us + 0.1 us * ln 20 for the rings
    assert found["settle_us"] == pytest.approx(0.15 * np.log(100), rel=1e-2)
    assert found["missed"] == 0
    expected = 30 * ((ring_a(200) - ring_b(200)) - (ring_a(-200) - ring_b(-200))) / 10e6
    assert found["span_lsb"] == pytest.approx(expected, abs=0.15)
    assert found["supply_uw"] == pytest.approx(VDD * 100 + post.decimator_power(), rel=1e-3)


# The slower ring's frequency at +FS that each corner's deck is sized for.
DECK_SLOWEST = {"typ": 1.64e6, "slow_cold": 1.02e6, "fast_hot": 2.42e6}


@pytest.mark.parametrize("corner", sorted(DECK_SLOWEST))
@pytest.mark.parametrize("release", [0.45e-6, 0.74e-6])
def test_convert_deck_timeline_gives_its_samples(tmp_path, capsys, release, corner):
    """Each corner's deck: its input steps, clock and length, with an early and a late reset release."""
    plan = transient.plan((ROOT / "benches" / f"convert_{corner}.sp").read_text(), ROOT)
    sources = {line.split()[0].lower(): line for line in plan.circuit if line.lower().startswith("v")}

    def points(name):
        line = sources[name]
        return transient.pwl_points(line[line.index("(") + 1:line.index(")")].split())

    steps = points("vp")
    schedule = [(0.0, 200.0), (steps[2][0], -200.0)] + ([(steps[4][0], 0.0)] if len(steps) > 4 else [])
    enable = points("ven")[1][0]
    clock = points("vclk")
    assert sources["vclk"].endswith("r=100n") and clock[-1][0] - clock[1][0] == pytest.approx(PERIOD)
    folder = convert_record(tmp_path, enable=enable, clock_start=clock[1][0] + 0.5e-9,
                            schedule=schedule, stop=plan.stop, release=enable + release,
                            speed=DECK_SLOWEST[corner] / ring_b(200))
    found = figures(capsys, "convert", folder)
    assert found["missed"] == 0 and found["span_lsb"] > 4
    # supply power is a row at typ only
    assert ("supply_uw" in found) == (corner == "typ")


def test_convert_deck_too_short_for_the_slower_ring_fails(tmp_path):
    """The fast_hot deck's +FS plateau holds one period of a 2.42 MHz ring, not of a 1.64 MHz one."""
    plan = transient.plan((ROOT / "benches" / "convert_fast_hot.sp").read_text(), ROOT)
    folder = convert_record(tmp_path, enable=50e-9, clock_start=100.5e-9, stop=plan.stop,
                            schedule=[(0.0, 200.0), (1.7005e-6, -200.0)], release=0.5e-6,
                            speed=1.64e6 / ring_b(200))
    with pytest.raises(MeasureError):
        post.convert(folder)


def test_convert_without_mid_scale_gives_no_power(tmp_path, capsys):
    folder = convert_record(tmp_path, schedule=SCHEDULE[:2], stop=3.9e-6)
    found = figures(capsys, "convert", folder)
    assert "supply_uw" not in found and found["missed"] == 0


def test_convert_plateaus_out_of_order_fail(tmp_path):
    folder = convert_record(tmp_path, schedule=[(0.0, 200.0), (2.4e-6, 0.0), (3.8e-6, -200.0)])
    with pytest.raises(MeasureError, match="plateaus"):
        post.convert(folder)


def test_convert_rings_later_than_current(tmp_path, capsys):
    found = figures(capsys, "convert", convert_record(tmp_path, tune_tau=0.05e-6, ring_tau=0.2e-6))
    assert found["settle_us"] == pytest.approx(0.3 + 0.2 * np.log(20), abs=0.04)


def test_convert_ring_unsettled_at_the_limit_reads_late(tmp_path, capsys):
    # the settled stage delays are read after the limit, here still 2.7% fast,
    # so the figure may read later than 1.35 us but never earlier
    found = figures(capsys, "convert", convert_record(tmp_path, tune_tau=0.05e-6, ring_tau=0.35e-6))
    assert found["settle_us"] > 0.3 + 0.35 * np.log(20) - 0.06


def test_convert_rail_slower_than_current(tmp_path, capsys):
    found = figures(capsys, "convert", convert_record(tmp_path, rail_tau=0.2e-6, tune_tau=0.05e-6))
    assert found["settle_us"] == pytest.approx(0.2 * np.log(100), rel=1e-2)


def test_convert_without_reset_release_fails(tmp_path, capsys):
    folder = convert_record(tmp_path)
    lines = (folder / "convert.txt").read_text().splitlines()
    column = lines[0].split().index("v(rst_n)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.0"
    (folder / "convert.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert post.main(["post", "convert", str(folder)]) == 1
    assert "rst_n" in capsys.readouterr().err


def test_convert_counts_a_lost_flag(tmp_path, capsys):
    found = figures(capsys, "convert", convert_record(tmp_path, drop=("b", 7)))
    assert found["missed"] >= 1


def rail_record(folder, rail):
    time = np.arange(0, 3.2e-6, 1e-9)
    write_table(folder / "stability.txt", ["time", "v(rail)", "v(en)", "v(vdd)"],
                [time, rail(time), np.where(time > 100e-9, VDD, 0.0), np.full_like(time, VDD)])


def operating_point(folder, load, en=VDD, ring_en=0.0, rail=0.8487, carried=14.01, target=14.04):
    """The scalars that the stability deck prints at each AC operating point."""
    lines = [f"v(vdd) = {VDD:.7e}", f"v(vref) = {0.85:.7e}", f"v(en) = {en:.7e}", f"v(ring_en) = {ring_en:.7e}",
             f"v(rail_out) = {rail:.7e}", f"carried_ua = {carried:.7e}", f"target_ua = {target:.7e}"]
    (folder / f"stability_{load}_op.txt").write_text("\n".join(lines) + "\n")


def loop_tables(folder, second_poles):
    """Two-pole loop gains, one table per load, unity gain near 3 MHz."""
    frequency = np.logspace(2, 9, 281)
    s = 2j * np.pi * frequency
    for load, second in second_poles.items():
        operating_point(folder, load)
        loop = 3e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second)))
        write_table(folder / f"stability_{load}.txt", ["frequency", "loop_real", "loop_imag"],
                    [frequency, loop.real, loop.imag])


def awake(time):
    return 0.85 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 0.1e-6))


def test_stability_rail_wake(tmp_path, capsys):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6, "held": 5e6})
    found = figures(capsys, "stability", tmp_path)
    assert found["rail_wake_us"] == pytest.approx(0.1 * np.log(100), rel=1e-2)


def test_stability_margin_is_the_worst_load(tmp_path, capsys):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 10e6, "held": 3e6})
    found = figures(capsys, "stability", tmp_path)
    assert found["phase_margin_plus_deg"] > found["phase_margin_minus_deg"] > found["phase_margin_held_deg"]
    assert found["phase_margin_deg"] == found["phase_margin_held_deg"]
    # unity gain near 2.3 MHz with the second pole at 3 MHz
    assert 45 < found["phase_margin_deg"] < 60


def test_stability_without_a_load_table_fails(tmp_path, capsys):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6})
    operating_point(tmp_path, "held")
    assert post.main(["post", "stability", str(tmp_path)]) == 1
    assert "stability_held.txt" in capsys.readouterr().err


def test_stability_without_its_operating_point_fails(tmp_path, capsys):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6, "held": 5e6})
    (tmp_path / "stability_plus_op.txt").unlink()
    assert post.main(["post", "stability", str(tmp_path)]) == 1
    assert "stability_plus_op.txt: no such file" in capsys.readouterr().err


def test_stability_rail_never_settling_fails(tmp_path, capsys):
    rail_record(tmp_path, lambda time: 0.85 + 0.05 * np.sin(2 * np.pi * 1e6 * time))
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6, "held": 5e6})
    assert post.main(["post", "stability", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# DC windows
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("late", [1.0, 2.0])
def test_windows_open_after_their_steps(tmp_path, monkeypatch, late):
    inputs = [-200.0, -150.0, -100.0]
    schedule, stop = timeline(inputs, post.WAKE_OPEN, post.STEP_OPEN, late=late)
    table = read(record(tmp_path, "tuning", schedule, stop) / "tuning.txt")
    monkeypatch.setenv("SIGNOFF_LATE", str(late))
    windows = post.dc_windows(table, post.WAKE_OPEN, post.STEP_OPEN)
    assert [vid for _, _, vid in windows] == inputs
    assert windows[0][0] == pytest.approx(DC_ENABLE + late * post.WAKE_OPEN, abs=2e-9)
    for (begin, end, _), (start, _) in zip(windows[1:], schedule[1:]):
        assert begin == pytest.approx(start + late * post.STEP_OPEN, abs=2e-9)
    assert [end - begin for begin, end, _ in windows] == pytest.approx([WINDOW] * 3, abs=5e-9)


def test_window_past_its_plateau_fails(tmp_path, monkeypatch):
    schedule, stop = timeline([-200.0, -150.0], post.WAKE_OPEN, post.STEP_OPEN)
    table = read(record(tmp_path, "tuning", schedule, stop) / "tuning.txt")
    monkeypatch.setenv("SIGNOFF_LATE", "2")
    with pytest.raises(MeasureError, match="before its window opens"):
        post.dc_windows(table, post.WAKE_OPEN, post.STEP_OPEN)


@pytest.mark.parametrize("text", ["two", "0.5"])
def test_bad_lateness_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_LATE", text)
    with pytest.raises(MeasureError, match="SIGNOFF_LATE"):
        post.lateness()


def test_lagging_ring_read_after_it_settles(tmp_path, capsys):
    """Ring A lags each step by 150 ns, which a window opened 150 ns after its step reads as 0.3% of span."""
    inputs = np.linspace(-200, 200, 9)
    schedule, stop = timeline(inputs, post.WAKE_OPEN, post.STEP_OPEN)
    starts = np.array([start for start, _ in schedule])

    def lagging(vid, time):
        index = np.searchsorted(starts, time, side="right") - 1
        before = inputs[np.maximum(index - 1, 0)]
        weight = np.exp(-(time - starts[index]) / 150e-9)
        return ring_a(vid) + weight * (ring_a(before) - ring_a(vid))

    found = figures(capsys, "tuning", record(tmp_path, "tuning", schedule, stop, law_a=lagging))
    difference = np.array([ring_a(v) - ring_b(v) for v in inputs])
    assert found["offset_pct"] == pytest.approx(100 * difference[4] / (difference[-1] - difference[0]), abs=0.02)


def test_stability_prints_its_running_point(tmp_path, capsys):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6, "held": 5e6})
    found = figures(capsys, "stability", tmp_path)
    assert found["ac_rail_held_v"] == pytest.approx(0.8487)
    assert found["ac_load_plus_ua"] == pytest.approx(14.01)


@pytest.mark.parametrize("point", [dict(en=0.0, rail=0.0, carried=0.0), dict(ring_en=VDD), dict(rail=0.80),
                                   dict(carried=13.5)])
def test_stability_at_another_point_fails(tmp_path, capsys, point):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6, "held": 5e6})
    operating_point(tmp_path, "minus", **point)
    assert post.main(["post", "stability", str(tmp_path)]) == 1
    assert "minus: the AC point" in capsys.readouterr().err


def test_stability_garbled_point_fails(tmp_path, capsys):
    rail_record(tmp_path, awake)
    loop_tables(tmp_path, {"plus": 20e6, "minus": 20e6, "held": 5e6})
    path = tmp_path / "stability_held_op.txt"
    path.write_text(path.read_text().replace("v(en) = ", "v(en) = x"))
    assert post.main(["post", "stability", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_decimator_power_is_read_from_the_flow_file(tmp_path):
    path = tmp_path / "power.toml"
    path.write_text("# made by a test\npower_uw = 48.5\n")
    assert post.decimator_power(path) == pytest.approx(48.5)


@pytest.mark.parametrize("text", ["", "power_uw = 'high'\n", "power_uw = -3\n", "power = 40\n", "power_uw = \n"])
def test_garbled_or_missing_decimator_power_fails(tmp_path, text):
    path = tmp_path / "power.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.decimator_power(path)


def test_absent_decimator_power_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="make netlist"):
        post.decimator_power(tmp_path / "absent.toml")
