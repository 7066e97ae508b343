# =============================================================================
# measure/model.py  Model bench: fits, noise estimate, SNDR and agreement
# =============================================================================
"""The command bench `model` of signoff/vco_adc.toml.

Run as `python3 -m measure.model` from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set by signoff. Figures
are printed as `name = value`, notes start with '#'.
"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .post import dc_windows, plateaus, ring_events
from .ring import PER_PERIOD, frequency, phase
from .wave import read

# inputs (mV)
FIT_INPUTS = (-200.0, -150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0, 200.0)
CHECK_INPUTS = (-175.0, -75.0, 25.0, 75.0, 175.0)
SPAN_MV = 400.0

# DC windows, as in the tuning bench
WAKE_OPEN = 1.2e-6
STEP_OPEN = 0.7e-6
SENSE_OHMS = 10e3

# converter timing
CLOCK_HZ = 10e6
DECIMATION = 64
WORD_HZ = CLOCK_HZ / DECIMATION

# spectrum
# The tone sits on bin 101 of 4096, so that it is coherent, and its third and
# fifth harmonics fall in band. The words before SKIP_WORDS hold the sinc3's
# start from the wake.
WORDS = 4096
SKIP_WORDS = 16
TONE_BIN = 101
TONE_DBFS = -6.0
BAND_HZ = 20e3
BAND_BINS = int(BAND_HZ / (WORD_HZ / WORDS))

# agreement runs of the model at each check input
AGREEMENT_CLOCKS = 200

# noise
# The noise estimate is fitted as white plus flicker on the band below, where
# the tuning node is flat but for flicker. The sequence holds one value a
# clock period for each ring and comes from a fixed seed.
NOISE_FIT_BAND = (10.0, 100e3)
NOISE_SEED = 20260
BOLTZMANN = 1.380649e-23
RING_THRESHOLD_V = 0.4
RPPD_CHECK_OHMS_TOLERANCE = 0.2

# coupling record at typ (make coupling, schematic)
LOCK_RANGE_MV = 0.071
LOCK_SLOPE_HZ_PER_MV = 5.16e3
PULL_HZ = LOCK_RANGE_MV * LOCK_SLOPE_HZ_PER_MV / 2

KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def note(text):
    print(f"# {text}")


def report(name, value):
    print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def deck_text(deck, header, netlist, root):
    """A bench deck behind the kit's header and the cells.

    Includes of benches/ are read in, and includes of spice/ are dropped,
    because the cells come from the netlist that signoff made.
    """
    root = Path(root)
    lines = (root / deck).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck}: empty deck")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']

    def expand(text_lines, depth):
        for line in text_lines:
            words = line.split()
            if words and words[0].lower() == ".include":
                target = words[1].strip('"')
                if target.startswith("spice/"):
                    continue
                if not target.startswith("benches/") or depth > 2:
                    raise MeasureError(f"{deck}: unexpected include {target}")
                path = root / target
                if not path.is_file():
                    raise MeasureError(f"{deck}: no file {target}")
                yield from expand(path.read_text().splitlines(), depth + 1)
            else:
                yield line

    body.extend(expand(lines[1:], 0))
    return "\n".join(body) + "\n"


def run_spice(name, text, folder, operating_point=False):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}; see {name}.log")
    if re.search(r"Timestep too small|simulation\(s\) aborted", output):
        raise MeasureError(f"{name} stopped; see {name}.log")
    if operating_point and "Transient op started" in output:
        raise MeasureError(f"{name} fell back to a transient operating point; see {name}.log")
    return output


# -----------------------------------------------------------------------------
# Transistor DC points
# -----------------------------------------------------------------------------

@dataclass
class FitPoint:
    vid: float
    frequency_a: float
    frequency_b: float
    tune_a: float
    tune_b: float
    current_a: float
    current_b: float


@dataclass
class CheckPoint:
    vid: float
    begin: float
    stop: float
    advance_a: float
    advance_b: float

    @property
    def rate(self):
        """Differential transitions per second."""
        return (self.advance_a - self.advance_b) / (self.stop - self.begin)


def even_phase_advance(events, begin, stop, margin=2):
    """Phase advance in transitions from begin to stop, counted transitions
    plus each end's fraction, with each tap's and edge's own delay taken out.

    Unequal stage delays would otherwise read as phase at the window ends: up
    to 0.2% of span over 1 us windows of the extracted core at typ. The
    transitions in the window, and margin more at each end, are fitted as
    t_n = t_0 + n*T + d_(n mod 30) with the d summing to zero, and d is taken
    out of every transition before the ends are interpolated.
    """
    events = np.asarray(events, dtype=float)
    inside = np.nonzero((events >= begin) & (events <= stop))[0]
    if inside.size < PER_PERIOD + 1:
        raise MeasureError(f"window holds {inside.size} transitions, the stage delays need {PER_PERIOD + 1}")
    if inside[0] == 0 or inside[-1] == events.size - 1:
        raise MeasureError("the window's ends lie outside the transitions seen")
    first, last = max(inside[0] - margin, 0), min(inside[-1] + margin, events.size - 1)
    index = np.arange(first, last + 1)
    slot = index % PER_PERIOD
    design = np.zeros((index.size + 1, 2 + PER_PERIOD))
    design[:-1, 0] = 1.0
    design[:-1, 1] = index - first
    design[np.arange(index.size), 2 + slot] = 1.0
    design[-1, 2:] = 1.0
    solution, *_ = np.linalg.lstsq(design, np.append(events[first:last + 1] - events[first], 0.0), rcond=None)
    even = events[first:last + 1] - solution[2 + slot]
    if np.any(np.diff(even) <= 0):
        raise MeasureError("transitions fall out of order once the stage delays are taken out")
    return phase(even, stop) - phase(even, begin)


def short_window(events, begin, stop, vid, ring):
    """Transitions of a window that holds less than one whole period, or None.

    A window as long as the design's slowest ring holds a whole period at every
    corner. A circuit far slower than that (a planted fault at slow_cold holds
    24 transitions) is still measured, from its transitions alone: the stage
    delays then do not cancel, and a note says so.
    """
    inside = np.asarray(events, dtype=float)
    inside = inside[(inside >= begin) & (inside <= stop)]
    if inside.size >= PER_PERIOD + 1:
        return None
    if inside.size < 2:
        raise MeasureError(f"ring {ring} at {vid:+.1f} mV: window holds {inside.size} transitions")
    note(f"ring {ring} at {vid:+.1f} mV: window holds {inside.size} transitions, less than one whole period; "
         "measured from its transitions alone, stage delays not cancelled")
    return inside


def window_frequency(events, begin, stop, vid, ring):
    """Whole-period frequency in the window, or the mean transition spacing of a short one."""
    inside = short_window(events, begin, stop, vid, ring)
    if inside is None:
        return frequency(events, begin, stop)
    return (inside.size - 1) / (inside[-1] - inside[0]) / PER_PERIOD


def window_advance(events, begin, stop, vid, ring):
    """Phase advance with the stage delays taken out, or the plain advance of a short window."""
    if short_window(events, begin, stop, vid, ring) is None:
        return even_phase_advance(events, begin, stop)
    return phase(events, stop) - phase(events, begin)


def dc_points(table):
    """Fit points (whole-period frequencies) and check points (phase advance)."""
    windows = dc_windows(table, WAKE_OPEN, STEP_OPEN, late=1)
    inputs = tuple(vid for _, _, vid in windows)
    expected = tuple(sorted(FIT_INPUTS + CHECK_INPUTS))
    if inputs != expected:
        raise MeasureError(f"DC inputs are {inputs}, expected {expected}")
    events = {ring: ring_events(table, ring, windows[0][0]) for ring in "ab"}
    fits, checks = [], []
    for begin, stop, vid in windows:
        if vid in FIT_INPUTS:
            inside = (table.x >= begin) & (table.x <= stop)
            tune_a = float(table["v(xdut.xcore.tune_a)"][inside].mean())
            tune_b = float(table["v(xdut.xcore.tune_b)"][inside].mean())
            current_a = float(table["v(xdut.xcore.itune_a)"][inside].mean()) - tune_a
            current_b = float(table["v(xdut.xcore.itune_b)"][inside].mean()) - tune_b
            fits.append(FitPoint(vid, window_frequency(events["a"], begin, stop, vid, "a"),
                                 window_frequency(events["b"], begin, stop, vid, "b"),
                                 tune_a, tune_b, current_a / SENSE_OHMS, current_b / SENSE_OHMS))
        else:
            checks.append(CheckPoint(vid, begin, stop, window_advance(events["a"], begin, stop, vid, "a"),
                                     window_advance(events["b"], begin, stop, vid, "b")))
    return fits, checks


def fit_cubic(vids_mv, hertz):
    """Cubic through the points, coefficients c0..c3 in Hz per V**k, and the worst residual in Hz."""
    volts = np.asarray(vids_mv, dtype=float) / 1e3
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 5 or volts.size != hertz.size:
        raise MeasureError("a cubic fit needs at least five equal-length points")
    coefficients = np.polyfit(volts, hertz, 3)[::-1]
    residual = hertz - np.polyval(coefficients[::-1], volts)
    return coefficients, float(np.max(np.abs(residual)))


def span_rate(fits):
    """Differential transitions per second from -FS to +FS."""
    low = min(fits, key=lambda point: point.vid)
    high = max(fits, key=lambda point: point.vid)
    span = PER_PERIOD * ((high.frequency_a - high.frequency_b) - (low.frequency_a - low.frequency_b))
    if span <= 0:
        raise MeasureError("the differential frequency falls from -FS to +FS (rings swapped?)")
    return span


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasureError("no agreement errors to judge")
    return max(errors, key=abs)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def white_flicker(hertz, density, band=NOISE_FIT_BAND):
    """White level W and flicker F of a power density S = W + F/f inside band.

    The fit weighs every point by its own density, so that each decade counts
    alike.
    """
    hertz = np.asarray(hertz, dtype=float)
    power = np.asarray(density, dtype=float)
    inside = (hertz >= band[0]) & (hertz <= band[1])
    if inside.sum() < 4:
        raise MeasureError("fewer than four noise points in the fitting band")
    if np.any(power[inside] <= 0):
        raise MeasureError("noise density is not positive in the fitting band")
    design = np.column_stack([np.ones(inside.sum()), 1.0 / hertz[inside]]) / power[inside, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(inside.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"noise fit gives white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)


def slope_at(x, y, at):
    """Slope dy/dx of a quadratic through the points, at x = at."""
    coefficients = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 2)
    return float(np.polyval(np.polyder(coefficients), at))


def ring_white_fm(frequency_hz, power_w, rail_v, temperature_k):
    """White frequency noise of a ring from thermal noise, one-sided Hz**2/Hz.

    L(df) = (8/3)(kT/P)(V/(V - Vt))(f0/df)**2 for an inverter ring, and white
    FM of density S gives L = S/(2 df**2). A current-starved ring is noisier
    than this, so the figure is a lower estimate.
    """
    if power_w <= 0 or rail_v <= RING_THRESHOLD_V:
        raise MeasureError("ring power or rail out of range for the jitter estimate")
    return 16.0 / 3.0 * BOLTZMANN * temperature_k / power_w * rail_v / (rail_v - RING_THRESHOLD_V) * frequency_hz ** 2


def noise_sequence(white, flicker, count, rate, generator):
    """Gaussian sequence at rate with one-sided density white + flicker/f."""
    if count < 2:
        raise MeasureError("a noise sequence needs at least two samples")
    hertz = np.fft.rfftfreq(count, 1.0 / rate)
    shape = np.zeros_like(hertz)
    shape[1:] = np.sqrt((white + flicker / hertz[1:]) * rate / 2)
    spectrum = np.fft.rfft(generator.standard_normal(count)) * shape
    return np.fft.irfft(spectrum, count)


def band_power(sequence, rate, band):
    """Power of a sequence between band[0] and band[1] Hz."""
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 / sequence.size ** 2
    spectrum[1:] *= 2
    hertz = np.fft.rfftfreq(sequence.size, 1.0 / rate)
    return float(spectrum[(hertz >= band[0]) & (hertz <= band[1])].sum())


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def sndr(words, tone_bin, band_bins):
    """SNDR in dB of a coherent tone: the tone bin against bins 1 to band_bins."""
    words = np.asarray(words, dtype=float)
    if words.size < 2 * band_bins or not 0 < tone_bin <= band_bins:
        raise MeasureError("the spectrum is too short or the tone lies outside the band")
    power = np.abs(np.fft.rfft(words)) ** 2
    signal = power[tone_bin]
    rest = power[1:band_bins + 1].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("no tone or no noise in the band")
    return 10 * np.log10(signal / rest)


def words_of(text, count):
    """The decimator words that the testbench printed, one signed integer a line."""
    words = []
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish" in line:
            continue
        if not re.fullmatch(r"-?\d+", line):
            raise MeasureError(f"garbled word line {line!r}")
        words.append(int(line))
    if len(words) != count:
        raise MeasureError(f"{len(words)} words, expected {count}")
    if min(words) < -32768 or max(words) > 32767:
        raise MeasureError("a word lies outside 16 bits")
    return np.array(words)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def coefficient_parameters(top, coefficients_a, coefficients_b):
    arguments = []
    for ring, coefficients in (("A", coefficients_a), ("B", coefficients_b)):
        for k, value in enumerate(coefficients):
            arguments.append(f"-P{top}.{ring}{k}={value:.9e}")
    arguments.append(f"-P{top}.PULL_HZ={PULL_HZ:.6g}")
    return arguments


def icarus(top, sources, parameters, folder, plusargs=(), libraries=()):
    """Compile and run one Icarus simulation and return what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{top}: no source {source}")
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *parameters, *map(str, sources)]
    for library in libraries:
        command += ["-l", str(library)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        errors = [line for line in built.stderr.splitlines() if "sorry: ifnone" not in line]
        raise MeasureError(f"{top}: iverilog failed: {' '.join(errors[-3:])}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise MeasureError(f"{top}: vvp failed; see {top}.log")
    return ran.stdout


def model_advance(text, clocks):
    """Each ring's phase advance over the model's run, checked against its flags.

    The lines are "count_a count_b phase_a phase_b" at successive clock edges.
    The flags after the first line must add up to the whole transitions that
    the phase passed, or the model's taps and registers disagree with its
    phase.
    """
    rows = []
    for line in text.splitlines():
        if "$finish" in line or not line.strip():
            continue
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"garbled model line {line!r}") from None
        if len(fields) != 4:
            raise MeasureError(f"model line has {len(fields)} fields: {line!r}")
    if len(rows) != clocks:
        raise MeasureError(f"model printed {len(rows)} clocks, expected {clocks}")
    rows = np.array(rows)
    advances = []
    for ring in (0, 1):
        counted = rows[1:, ring].sum()
        whole = np.floor(rows[-1, 2 + ring]) - np.floor(rows[0, 2 + ring])
        if counted != whole:
            raise MeasureError(f"ring {'ab'[ring]}: flags count {counted:.0f} transitions, phase passed {whole:.0f}")
        advances.append(counted + (rows[-1, 2 + ring] % 1) - (rows[0, 2 + ring] % 1))
    return advances


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in KIT_MODELS]
    for path in models:
        if not path.is_file():
            raise MeasureError(f"no kit cell model {path}")
    return models


def rppd_check(folder, header):
    """A 10 kOhm rppd must show its 4kTR at 1 MHz in .noise."""
    text = "\n".join([
        "rppd noise check",
        f'.include "{header}"',
        "ichk 0 rcheck dc 1u ac 1",
        "xrcheck rcheck 0 0 rppd w=1u l=38.5u",
        ".control",
        "op",
        "print v(rcheck)",
        "noise v(rcheck) ichk dec 1 1e5 1e6",
        "setplot noise1",
        "print onoise_spectrum[1]",
        ".endc",
        ".end",
    ]) + "\n"
    output = run_spice("model_rppd", text, folder, operating_point=True)
    volts = re.search(r"^v\(rcheck\)\s*=\s*(\S+)", output, re.M)
    density = re.search(r"^onoise_spectrum\[1\]\s*=\s*(\S+)", output, re.M)
    if not volts or not density:
        raise MeasureError("the rppd noise check printed no resistance or density")
    ohms = float(volts[1]) / 1e-6
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    ratio = float(density[1]) ** 2 / (4 * BOLTZMANN * temperature * ohms)
    note(f"rppd of {ohms:.0f} Ohm shows {ratio:.3f} of 4kTR at 1 MHz in .noise")
    if abs(ratio - 1) > RPPD_CHECK_OHMS_TOLERANCE:
        raise MeasureError("rppd thermal noise is missing from .noise, so the noise estimate would read low")
    return ratio


def bench(folder, header, netlist, root):
    root = Path(root)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    # transistor DC points
    run_spice("model_dc", deck_text("benches/model_dc.sp", header, netlist, root), folder)
    fits, checks = dc_points(read(folder / "model_dc.txt"))
    inputs = [point.vid for point in fits]
    coefficients_a, residual_a = fit_cubic(inputs, [point.frequency_a for point in fits])
    coefficients_b, residual_b = fit_cubic(inputs, [point.frequency_b for point in fits])
    for point in fits:
        note(f"vid {point.vid:+7.1f} mV   ring a {point.frequency_a / 1e6:.5f} MHz   ring b "
             f"{point.frequency_b / 1e6:.5f} MHz   tuning {1e6 * point.current_a:.3f} and {1e6 * point.current_b:.3f} uA")
    for ring, coefficients, residual in (("a", coefficients_a, residual_a), ("b", coefficients_b, residual_b)):
        note(f"ring {ring} cubic (Hz, V): " + "  ".join(f"c{k} {value:+.6e}" for k, value in enumerate(coefficients))
             + f"   worst residual {residual:.1f} Hz")
        for k, value in enumerate(coefficients):
            report(f"ring_{ring}_c{k}", value)

    # noise estimate
    rppd_check(folder, header)
    run_spice("model_noise", deck_text("benches/model_noise.sp", header, netlist, root), folder,
              operating_point=True)
    spectrum = read(folder / "model_noise.txt")
    white_v, flicker_v = white_flicker(spectrum.x, spectrum["onoise_spectrum"] ** 2)
    middle = next(point for point in fits if point.vid == 0.0)
    gain_a = slope_at([p.tune_a for p in fits], [p.frequency_a for p in fits], middle.tune_a)
    gain_b = slope_at([p.tune_b for p in fits], [p.frequency_b for p in fits], middle.tune_b)
    node_a = slope_at([p.current_a for p in fits], [p.tune_a for p in fits], middle.current_a)
    node_b = slope_at([p.current_b for p in fits], [p.tune_b for p in fits], middle.current_b)
    gain = 0.5 * (gain_a + gain_b)
    node = 0.5 * (node_a + node_b)
    if gain <= 0 or node <= 0:
        raise MeasureError(f"tuning node slopes are not positive: {gain:.3g} Hz/V, {node:.3g} Ohm")
    white_f, flicker_f = white_v * gain ** 2, flicker_v * gain ** 2
    rail = 0.85 if "SIGNOFF_VREF" not in os.environ else float(os.environ["SIGNOFF_VREF"])
    centre = 0.5 * (middle.frequency_a + middle.frequency_b)
    ring_power = rail * 0.5 * (middle.current_a + middle.current_b)
    jitter_f = ring_white_fm(centre, ring_power, rail, temperature)
    in_band = np.sqrt((white_f + jitter_f * 2) * BAND_HZ + flicker_f * np.log(BAND_HZ / (WORD_HZ / WORDS)))
    note("noise, an estimate from .noise at mid-scale (tuning nodes, rings held) and a thermal jitter formula:")
    note(f"  differential tuning node: white {np.sqrt(white_v) * 1e9:.2f} nV/rtHz, flicker "
         f"{np.sqrt(flicker_v) * 1e6:.3f} uV/rtHz at 1 Hz")
    note(f"  as differential tuning current ({node:.0f} Ohm at the node): white "
         f"{np.sqrt(white_v) / node * 1e12:.3f} pA/rtHz, flicker {np.sqrt(flicker_v) / node * 1e12:.2f} pA/rtHz at 1 Hz")
    note(f"  as differential frequency ({gain / 1e6:.2f} MHz/V): white {np.sqrt(white_f):.3f} Hz/rtHz, "
         f"flicker {np.sqrt(flicker_f):.2f} Hz/rtHz at 1 Hz")
    note(f"  ring thermal jitter estimate: white {np.sqrt(jitter_f):.4f} Hz/rtHz a ring "
         f"({ring_power * 1e6:.2f} uW a ring)")
    note(f"  in band: {in_band:.1f} Hz rms of differential frequency")
    report("noise_white_hz_rthz_estimate", np.sqrt(white_f))
    report("noise_flicker_hz_rthz_estimate", np.sqrt(flicker_f))
    report("noise_jitter_hz_rthz_estimate", np.sqrt(jitter_f))

    # model parameters
    sources = [root / "model" / "vco_model.sv"]
    decimator = root / "rtl" / "decimator.sv"
    if not decimator.is_file():
        raise MeasureError("no decimator at rtl/decimator.sv")

    # agreement at the check inputs
    span = span_rate(fits)
    errors = []
    for point in checks:
        parameters = coefficient_parameters("tb_flags", coefficients_a, coefficients_b) + [
            f"-Ptb_flags.VID={point.vid / 1e3:.6e}", f"-Ptb_flags.CLOCKS={AGREEMENT_CLOCKS}"]
        text = icarus("tb_flags", sources + [root / "model" / "tb_flags.sv"], parameters, folder)
        advance_a, advance_b = model_advance(text, AGREEMENT_CLOCKS)
        rate = (advance_a - advance_b) / ((AGREEMENT_CLOCKS - 1) / CLOCK_HZ)
        error = 100 * (rate - point.rate) / span
        errors.append(error)
        note(f"check {point.vid:+7.1f} mV: transistors {point.rate / 1e6:+.5f}, model {rate / 1e6:+.5f} "
             f"M transitions/s differential, error {error:+.4f} % of span")
    report("error_pct", abs(worst_error(errors)))

    # noise sequences
    clocks = (WORDS + SKIP_WORDS + 4) * DECIMATION + 40
    generator = np.random.default_rng(NOISE_SEED)
    differential = noise_sequence(white_f, flicker_f, clocks, CLOCK_HZ, generator)
    jitter = [noise_sequence(jitter_f, 0.0, clocks, CLOCK_HZ, generator) for _ in range(2)]
    np.savetxt(folder / "model_noise_hz.txt",
               np.column_stack([differential / 2 + jitter[0], -differential / 2 + jitter[1]]), fmt="%.6e")

    # tone through the model and the decimator
    amplitude = 10 ** (TONE_DBFS / 20) * SPAN_MV / 2 / 1e3
    tone = TONE_BIN * WORD_HZ / WORDS
    parameters = coefficient_parameters("tb_sndr", coefficients_a, coefficients_b) + [
        f"-Ptb_sndr.TONE_HZ={tone:.12g}", f"-Ptb_sndr.AMPLITUDE={amplitude:.9g}",
        f"-Ptb_sndr.WORDS={WORDS + SKIP_WORDS}"]
    text = icarus("tb_sndr", sources + [root / "model" / "tb_sndr.sv", decimator], parameters, folder,
                  plusargs=[f"+noise={folder / 'model_noise_hz.txt'}"], libraries=kit_models())
    words = words_of(text, WORDS + SKIP_WORDS)[SKIP_WORDS:]
    np.savetxt(folder / "model_words.txt", words, fmt="%d")
    figure = sndr(words, TONE_BIN, BAND_BINS)
    note(f"tone {tone:.2f} Hz at {TONE_DBFS:.0f} dBFS, {WORDS} words, band {BAND_BINS} bins, "
         f"noise from the estimate above, seed {NOISE_SEED}")
    report("sndr_db", figure)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.model", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"measure.model: {missing} is not set", file=sys.stderr)
        return 2
    try:
        bench(folder, header, netlist, Path.cwd())
    except (MeasureError, OSError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
