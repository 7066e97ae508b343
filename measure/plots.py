# =============================================================================
# measure/plots.py  Datasheet plots from sign-off run folders
# =============================================================================
"""Tuning curves, output spectrum and wake-up of the converter, drawn from
the run folders of one sign-off (`build/signoff/vco_adc/spec` after `signoff run`).

Run as `python3 -m measure.plots SPEC_FOLDER OUT_FOLDER "RUN NAME"`. Every
plot carries the run's name and this script's name in its footer.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import MeasureError  # noqa: E402
from .figures import moving_average  # noqa: E402
from .model import BAND_BINS, BAND_HZ, TONE_BIN, TONE_DBFS, WORD_HZ, WORDS, sndr  # noqa: E402
from .post import CLOCK_PERIOD, SENSE_OHMS, STEP_OPEN, WAKE_OPEN, dc_windows, enable_time, ring_frequencies  # noqa: E402
from .wave import read  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (7.0, 4.2)
DPI = 100


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def run_folder(spec, bench, corner, table, suffix=""):
    """The one run folder of a bench at a corner that holds its table."""
    found = sorted(path for path in (spec / bench).glob(f"{corner}{suffix}*") if (path / table).is_file()
                   and path.name.startswith(corner + suffix) and "sample" not in path.name)
    exact = [path for path in found if path.name == corner + suffix]
    if exact:
        return exact[0]
    if len(found) != 1:
        raise MeasureError(f"{spec / bench}: {len(found)} run folders with {table} at {corner}{suffix}")
    return found[0]


def save(figure, source, path):
    """Footer naming the run and this script, then the PNG."""
    figure.text(0.01, 0.01, f"{source}; drawn by measure.plots", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def tuning_curves(spec, out, run):
    figure, (rings, difference) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(spec, "tuning", corner, "tuning.txt", "_vcm_0.77")
        table = read(folder / "tuning.txt")
        points = ring_frequencies(table, dc_windows(table, WAKE_OPEN, STEP_OPEN, late=1))
        vid = np.array([point[0] for point in points])
        ring_a = np.array([point[1] for point in points]) / 1e6
        ring_b = np.array([point[2] for point in points]) / 1e6
        colour = COLOURS[corner]
        rings.plot(vid, ring_a, "o-", color=colour, label=f"{corner} A")
        rings.plot(vid, ring_b, "s--", color=colour, label=f"{corner} B")
        difference.plot(vid, ring_a - ring_b, "o-", color=colour, label=corner)
    rings.set(xlabel="vid (mV)", ylabel="ring frequency (MHz)", title="Rings A and B")
    difference.set(xlabel="vid (mV)", ylabel="fA - fB (MHz)", title="Differential frequency")
    for axes in (rings, difference):
        axes.grid(True, alpha=0.3)
    rings.legend(fontsize=7, ncol=2)
    difference.legend(fontsize=7)
    return save(figure, f"{run}, tuning bench at vcm 0.77 V, core extracted", out / "tuning_curves.png")


def wakeup(spec, out, run):
    figure, (rail_axes, current_axes) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        table = read(run_folder(spec, "convert", corner, "convert.txt") / "convert.txt")
        start = enable_time(table)
        keep = (table.x >= start - 0.1e-6) & (table.x <= start + 1.5e-6)
        time = table.x[keep]
        rail = table["v(xdut.rail)"][keep]
        tune_a = table["v(xdut.xcore.itune_a)"] - table["v(xdut.xcore.tune_a)"]
        tune_b = table["v(xdut.xcore.itune_b)"] - table["v(xdut.xcore.tune_b)"]
        current = ((tune_a - tune_b) / SENSE_OHMS)[keep]
        grid, mean = moving_average(time, current, CLOCK_PERIOD)
        colour = COLOURS[corner]
        rail_axes.plot(1e6 * (time - start), rail, color=colour, label=corner)
        current_axes.plot(1e6 * (grid - start), 1e6 * mean, color=colour, label=corner)
    for axes in (rail_axes, current_axes):
        axes.axvline(1.0, color="0.5", linestyle=":")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    rail_axes.set(xlabel="time after en (us)", ylabel="rail (V)", title="Ring rail")
    current_axes.set(xlabel="time after en (us)", ylabel="iA - iB (uA), 100 ns mean",
                     title="Differential tuning current, +FS")
    return save(figure, f"{run}, convert bench, core extracted", out / "wakeup.png")


def spectrum_levels(words):
    """Frequencies and levels in dBFS, with the tone's bin at TONE_DBFS."""
    magnitude = np.abs(np.fft.rfft((words - words.mean()) * np.hanning(words.size)))
    if magnitude[TONE_BIN] <= 0 or magnitude[TONE_BIN] < magnitude[1:].max():
        raise MeasureError(f"the words hold no tone in bin {TONE_BIN}")
    level = TONE_DBFS + 20 * np.log10(np.maximum(magnitude / magnitude[TONE_BIN], 1e-9))
    return np.fft.rfftfreq(words.size, 1 / WORD_HZ), level


def spectrum(spec, out, run):
    """Output spectrum of the model at typ, in dB of the input's full scale.

    The tone's own bin is set at its input level of -6 dBFS, and every other
    bin is read against it. A Hann window keeps the tone's skirt out of the
    band.
    """
    folder = run_folder(spec, "model", "typ", "model_words.txt")
    words = np.loadtxt(folder / "model_words.txt", ndmin=1)
    if words.size != WORDS:
        raise MeasureError(f"{folder / 'model_words.txt'}: {words.size} words, expected {WORDS}")
    hertz, level = spectrum_levels(words)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(hertz[1:] / 1e3, level[1:], color="tab:blue", linewidth=0.8)
    axes.axvline(BAND_HZ / 1e3, color="0.5", linestyle=":")
    tone = TONE_BIN * WORD_HZ / WORDS
    axes.set(xlabel="frequency (kHz)", ylabel="dBFS (Hann window)",
             title=f"Model output, {tone / 1e3:.2f} kHz at {TONE_DBFS:.0f} dBFS, typ: "
                   f"SNDR {sndr(words, TONE_BIN, BAND_BINS):.1f} dB in 20 kHz")
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", alpha=0.3)
    return save(figure, f"{run}, model bench at typ (model fitted on the extracted core; noise an estimate)",
                out / "spectrum.png")


PLOTS = (tuning_curves, spectrum, wakeup)


def main(argv):
    if len(argv) != 4:
        print('usage: python3 -m measure.plots SPEC_FOLDER OUT_FOLDER "RUN NAME"', file=sys.stderr)
        return 2
    spec, out, run = Path(argv[1]), Path(argv[2]), argv[3]
    if not spec.is_dir():
        print(f"measure.plots: {spec}: no such folder", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS:
            print(f"wrote {plot(spec, out, run)}")
    except MeasureError as error:
        print(f"measure.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
