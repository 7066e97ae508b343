# =============================================================================
# tests/test_model.py  Fits, noise, spectrum and agreement of the model bench
# =============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, model
from measure.wave import read
from measure.ring import phase
from ringwave import RAIL, events_of, tap_waves, transition_times, write_table

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.2
VCM = 0.8
CUBIC_A = (2.0e6, 2.2e6, -3.0e5, 4.0e6)
CUBIC_B = (2.1e6, -2.0e6, 5.0e5, -3.0e6)


def cubic(coefficients, vid_mv):
    volts = vid_mv / 1e3
    return sum(value * volts ** k for k, value in enumerate(coefficients))


# -----------------------------------------------------------------------------
# Transistor DC points
# -----------------------------------------------------------------------------

def dc_record(tmp_path, inputs, swap=False):
    """Tap waveforms at each input plateau, timed as the model's DC deck."""
    windows = [1.0e-6] * len(inputs)
    edge = 100e-9 + model.WAKE_OPEN + windows[0]
    schedule = [(0.0, inputs[0])]
    for vid, window in zip(inputs[1:], windows[1:]):
        schedule.append((edge, vid))
        edge += model.STEP_OPEN + window
    stop = edge
    time = np.arange(0, stop, 1e-9)
    starts = np.array([start for start, _ in schedule])
    values = np.array([vid for _, vid in schedule])

    def vid_at(t):
        return values[np.searchsorted(starts, t, side="right") - 1]

    vid = vid_at(time)
    columns = [time, np.full_like(time, VDD), np.where(time > 100e-9, VDD, 0.0), VCM + vid / 2000, VCM - vid / 2000]
    names = ["time", "v(vdd)", "v(en)", "v(sp)", "v(sn)"]
    laws = {"a": CUBIC_A, "b": CUBIC_B}
    if swap:
        laws = {"a": CUBIC_B, "b": CUBIC_A}
    for ring in "ab":
        hertz = cubic(laws[ring], vid)
        columns += [0.5 + hertz / 1e8 + 1e-2, 0.5 + hertz / 1e8]
        names += [f"v(xdut.xcore.itune_{ring})", f"v(xdut.xcore.tune_{ring})"]
    for ring in "ab":
        events, taps = events_of(lambda t: cubic(laws[ring], vid_at(t)), 150e-9, stop)
        columns += tap_waves(time, events, taps, ramp=10e-9, level=RAIL)
        names += [f"v(xdut.tap{ring}{k})" for k in range(15)]
    write_table(tmp_path / "model_dc.txt", names, columns)
    return read(tmp_path / "model_dc.txt")


ALL_INPUTS = sorted(model.FIT_INPUTS + model.CHECK_INPUTS)


@pytest.fixture(scope="module")
def dc_table(tmp_path_factory):
    return dc_record(tmp_path_factory.mktemp("dc"), ALL_INPUTS)


def test_fit_points_and_cubic_of_known_rings(dc_table):
    fits, checks = model.dc_points(dc_table)
    assert [point.vid for point in fits] == list(model.FIT_INPUTS)
    for point in fits:
        assert point.frequency_a == pytest.approx(cubic(CUBIC_A, point.vid), rel=2e-4)
        assert point.frequency_b == pytest.approx(cubic(CUBIC_B, point.vid), rel=2e-4)
        assert point.current_a == pytest.approx(1e-6, rel=1e-6)
    coefficients, residual = model.fit_cubic([p.vid for p in fits], [p.frequency_a for p in fits])
    assert coefficients == pytest.approx(CUBIC_A, rel=2e-2, abs=2e3)
    assert residual < 1e3


def test_check_points_score_phase_not_whole_periods(dc_table):
    fits, checks = model.dc_points(dc_table)
    span = model.span_rate(fits)
    assert [point.vid for point in checks] == list(model.CHECK_INPUTS)
    for point in checks:
        expected = 30 * (cubic(CUBIC_A, point.vid) - cubic(CUBIC_B, point.vid))
        # within 0.05% of span, a twentieth of the agreement row
        assert point.rate == pytest.approx(expected, abs=5e-4 * span)
        # 1 us windows hold a fraction of a transition at each end
        assert point.advance_a % 1 != 0


def test_stage_delays_do_not_read_as_phase():
    skew = 1e-9 * np.array([3, -2, 5, 0, -4, 1, 2, -3, 0, 4, -1, -5, 3, 0, -3])
    frequency = 1.7e6
    events, _ = transition_times(frequency, 0.0, 4e-6, skew=skew)
    begin, stop = 1.013e-6, 2.0217e-6
    expected = 30 * frequency * (stop - begin)
    assert model.even_phase_advance(events, begin, stop) == pytest.approx(expected, abs=1e-3)
    # plain interpolation between transitions reads the skew as phase
    assert abs((phase(events, stop) - phase(events, begin)) - expected) > 0.05
    with pytest.raises(MeasureError, match="stage delays need"):
        model.even_phase_advance(events, begin, begin + 0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        model.even_phase_advance(events, begin, 5e-6)


def test_short_window_is_measured_from_its_transitions(capsys):
    # a ring slower than one whole period a window (a planted fault at slow_cold)
    frequency = 0.7e6
    events, _ = transition_times(frequency, 0.0, 4e-6)
    begin, stop = 1.013e-6, 2.0e-6
    assert model.window_frequency(events, begin, stop, -200.0, "a") == pytest.approx(frequency, rel=1e-3)
    advance = model.window_advance(events, begin, stop, -175.0, "b")
    assert advance == pytest.approx(30 * frequency * (stop - begin), abs=1e-3)
    out = capsys.readouterr().out
    assert "ring a at -200.0 mV: window holds" in out and "stage delays not cancelled" in out
    assert "ring b at -175.0 mV" in out
    # a window with a whole period takes the whole-period measurement, without a note
    assert model.window_frequency(events, 0.2e-6, 3.9e-6, 0.0, "a") == pytest.approx(frequency, rel=1e-6)
    assert capsys.readouterr().out == ""
    # fewer than two transitions cannot be measured
    with pytest.raises(MeasureError, match="window holds 1 transitions"):
        model.window_frequency(events, begin, begin + 40e-9, 50.0, "a")


def test_span_rate_and_swapped_rings(dc_table, tmp_path):
    fits, _ = model.dc_points(dc_table)
    span = model.span_rate(fits)
    expected = 30 * ((cubic(CUBIC_A, 200) - cubic(CUBIC_B, 200)) - (cubic(CUBIC_A, -200) - cubic(CUBIC_B, -200)))
    assert span == pytest.approx(expected, rel=1e-3)
    swapped, _ = model.dc_points(dc_record(tmp_path, ALL_INPUTS, swap=True))
    with pytest.raises(MeasureError, match="rings swapped"):
        model.span_rate(swapped)


def test_missing_check_input_fails(tmp_path):
    table = dc_record(tmp_path, [vid for vid in ALL_INPUTS if vid != 25.0])
    with pytest.raises(MeasureError, match="DC inputs"):
        model.dc_points(table)


def test_worst_error_in_both_orders():
    assert model.worst_error([0.2, -0.7, 0.5]) == -0.7
    assert model.worst_error([0.5, -0.7, 0.2][::-1]) == -0.7
    assert model.worst_error([-0.3, 0.6]) == 0.6
    assert model.worst_error([0.6, -0.3]) == 0.6
    with pytest.raises(MeasureError):
        model.worst_error([])


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_white_and_flicker_of_a_known_density():
    hertz = np.logspace(0, 7, 71)
    white, flicker = model.white_flicker(hertz, 4e-15 + 3e-11 / hertz)
    assert white == pytest.approx(4e-15, rel=1e-6)
    assert flicker == pytest.approx(3e-11, rel=1e-6)


def test_noise_fit_rejects_a_garbled_spectrum():
    hertz = np.logspace(0, 7, 71)
    density = 4e-15 + 3e-11 / hertz
    density[20] = -1.0
    with pytest.raises(MeasureError, match="not positive"):
        model.white_flicker(hertz, density)
    with pytest.raises(MeasureError, match="fewer than four"):
        model.white_flicker(hertz[:8], density[:8])


def test_noise_sequence_holds_its_density():
    generator = np.random.default_rng(1)
    rate, count = 10e6, 2 ** 18
    white = 4.0
    sequence = model.noise_sequence(white, 0.0, count, rate, generator)
    assert sequence.var() == pytest.approx(white * rate / 2, rel=0.02)
    band = (1e3, 20e3)
    assert model.band_power(sequence, rate, band) == pytest.approx(white * (band[1] - band[0]), rel=0.1)
    flicker = model.noise_sequence(0.0, 1e4, count, rate, generator)
    low, high = (rate / count * 4, rate / count * 40), (rate / count * 400, rate / count * 4000)
    # equal power in every decade
    assert model.band_power(flicker, rate, low) == pytest.approx(model.band_power(flicker, rate, high), rel=0.35)
    assert model.band_power(flicker, rate, high) == pytest.approx(1e4 * np.log(10), rel=0.15)


def test_ring_jitter_estimate():
    # (16/3) kT/P V/(V - Vt) f0**2 at 300 K, 4 uW, 0.85 V, 2 MHz
    expected = 16 / 3 * model.BOLTZMANN * 300 / 4e-6 * 0.85 / 0.45 * 4e12
    assert model.ring_white_fm(2e6, 4e-6, 0.85, 300) == pytest.approx(expected, rel=1e-9)
    assert model.ring_white_fm(2e6, 2e-6, 0.85, 300) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(MeasureError):
        model.ring_white_fm(2e6, 0.0, 0.85, 300)


def test_slope_of_a_quadratic():
    x = np.linspace(0.4, 0.6, 9)
    assert model.slope_at(x, 3 + 2 * x + 5 * x ** 2, 0.5) == pytest.approx(2 + 10 * 0.5, rel=1e-9)
    assert model.slope_at(x, 3 - 2 * x, 0.5) == pytest.approx(-2, rel=1e-9)


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def test_sndr_of_a_tone_with_known_noise():
    count, tone_bin, band_bins = 4096, 101, 524
    n = np.arange(count)
    amplitude = 1000.0
    generator = np.random.default_rng(3)
    noise = generator.normal(0, 1.0, count)
    words = amplitude * np.sin(2 * np.pi * tone_bin * n / count) + noise
    # white noise over band_bins of count/2 bins
    expected = 10 * np.log10((amplitude ** 2 / 2) / (noise.var() * band_bins / (count / 2)))
    assert model.sndr(words, tone_bin, band_bins) == pytest.approx(expected, abs=0.5)
    assert model.sndr(2 * words, tone_bin, band_bins) == pytest.approx(expected, abs=0.5)
    louder = amplitude * np.sin(2 * np.pi * tone_bin * n / count) + 2 * noise
    assert model.sndr(louder, tone_bin, band_bins) == pytest.approx(expected - 6.02, abs=0.5)


def test_sndr_counts_a_harmonic_in_band():
    count, n = 4096, np.arange(4096)
    tone = 1000 * np.sin(2 * np.pi * 101 * n / count)
    third = 10 * np.sin(2 * np.pi * 303 * n / count)
    fifth = 10 * np.sin(2 * np.pi * 1005 * n / count)
    assert model.sndr(tone + third + 1e-3 * np.cos(2 * np.pi * 7 * n / count), 101, 524) == pytest.approx(40.0, abs=0.01)
    assert model.sndr(tone + fifth + 1e-3 * np.cos(2 * np.pi * 7 * n / count), 101, 524) > 100


def test_words_garbled_or_missing_fail():
    assert list(model.words_of("12\n-7\n", 2)) == [12, -7]
    with pytest.raises(MeasureError, match="garbled"):
        model.words_of("12\n-7x\n", 2)
    with pytest.raises(MeasureError, match="1 words"):
        model.words_of("12\n", 2)
    with pytest.raises(MeasureError, match="16 bits"):
        model.words_of("40000\n1\n", 2)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def test_model_advance_checks_flags_against_phase():
    text = "8 8 14.9 12.0\n7 5 21.8 17.5\n7 6 28.7 23.1\n"
    advance_a, advance_b = model.model_advance(text, 3)
    assert advance_a == pytest.approx(28.7 - 14.9)
    assert advance_b == pytest.approx(23.1 - 12.0)
    with pytest.raises(MeasureError, match="flags count"):
        model.model_advance("8 8 14.9 12.0\n6 5 21.8 17.5\n7 6 28.7 23.1\n", 3)
    with pytest.raises(MeasureError, match="garbled"):
        model.model_advance("8 8 14.9 12.0\n7 5 21.8 x\n7 6 28.7 23.1\n", 3)
    with pytest.raises(MeasureError, match="expected 3"):
        model.model_advance("8 8 14.9 12.0\n", 3)


def test_model_counts_its_cubic_at_dc(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    clocks = 400
    for vid in (-150.0, 120.0):
        parameters = model.coefficient_parameters("tb_flags", CUBIC_A, CUBIC_B) + [
            f"-Ptb_flags.VID={vid / 1e3:.6e}", f"-Ptb_flags.CLOCKS={clocks}", "-Ptb_flags.PULL_HZ=0"]
        text = model.icarus("tb_flags", [ROOT / "model" / "vco_model.sv", ROOT / "model" / "tb_flags.sv"],
                            parameters, tmp_path)
        advance_a, advance_b = model.model_advance(text, clocks)
        seconds = (clocks - 1) / model.CLOCK_HZ
        assert advance_a == pytest.approx(30 * cubic(CUBIC_A, vid) * seconds, rel=1e-6)
        assert advance_b == pytest.approx(30 * cubic(CUBIC_B, vid) * seconds, rel=1e-6)


def test_first_flags_compare_against_cleared_registers(tmp_path):
    parameters = model.coefficient_parameters("tb_flags", CUBIC_A, CUBIC_B) + [
        "-Ptb_flags.VID=0.05", "-Ptb_flags.CLOCKS=3"]
    text = model.icarus("tb_flags", [ROOT / "model" / "vco_model.sv", ROOT / "model" / "tb_flags.sv"],
                        parameters, tmp_path)
    first = [float(field) for field in text.splitlines()[0].split()]
    start = [k % 2 for k in range(15)]
    for ring in (0, 1):
        passed = int(first[2 + ring])
        taps = [start[k] ^ (max(0, (passed - k + 14) // 15) % 2) for k in range(15)]
        # the registers hold the inverted taps, the previous ones are cleared
        assert first[ring] == 15 - sum(taps)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_deck_reads_bench_includes_and_drops_cells(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.inc").write_text("* part\n.include spice/taps.spice\nr1 a b 1k\n")
    (tmp_path / "benches" / "deck.sp").write_text("title\n.include benches/part.inc\nr2 b 0 1k\n")
    text = model.deck_text("benches/deck.sp", "/h.spice", "/n.spice", tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["title", '.include "/h.spice"', '.include "/n.spice"']
    assert "r1 a b 1k" in lines and "r2 b 0 1k" in lines
    assert not any("spice/taps.spice" in line for line in lines)
    (tmp_path / "benches" / "bad.sp").write_text("title\n.include benches/missing.inc\n")
    with pytest.raises(MeasureError, match="no file"):
        model.deck_text("benches/bad.sp", "/h.spice", "/n.spice", tmp_path)


def test_bench_without_environment_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model"]) == 2
