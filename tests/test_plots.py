# =============================================================================
# tests/test_plots.py  Datasheet plots from run folders
# =============================================================================

import numpy as np
import pytest

from measure import MeasureError, plots
from measure.model import TONE_BIN, TONE_DBFS, WORDS


def tone_words(level_db=-80.0, harmonic_bin=3 * TONE_BIN):
    index = np.arange(WORDS)
    words = 1000 * np.sin(2 * np.pi * TONE_BIN * index / WORDS)
    words += 1000 * 10 ** (level_db / 20) * np.sin(2 * np.pi * harmonic_bin * index / WORDS)
    return np.round(words + 5)


def model_folder(tmp_path, words):
    folder = tmp_path / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    np.savetxt(folder / "model_words.txt", words, fmt="%d")
    return tmp_path / "spec"


def test_spectrum_levels_read_against_the_tone():
    hertz, level = plots.spectrum_levels(tone_words())
    assert level[TONE_BIN] == pytest.approx(TONE_DBFS)
    assert level[3 * TONE_BIN] == pytest.approx(TONE_DBFS - 80.0, abs=0.5)
    assert hertz[TONE_BIN] == pytest.approx(TONE_BIN * 10e6 / 64 / WORDS)


def test_spectrum_without_a_tone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        plots.spectrum_levels(tone_words(level_db=20.0))


def test_spectrum_plot_is_written(tmp_path):
    spec = model_folder(tmp_path, tone_words())
    path = plots.spectrum(spec, tmp_path, "test run")
    assert path.name == "spectrum.png" and path.stat().st_size > 1000


def test_spectrum_with_missing_or_short_words_fails(tmp_path):
    with pytest.raises(MeasureError, match="0 run folders"):
        plots.spectrum(tmp_path, tmp_path, "test run")
    spec = model_folder(tmp_path, tone_words()[:100])
    with pytest.raises(MeasureError, match="100 words"):
        plots.spectrum(spec, tmp_path, "test run")


def test_run_folder_takes_the_one_exact_folder(tmp_path):
    for name in ("typ_vcm_0.77", "typ_vcm_0.83", "typ_vcm_0.77_sample_1"):
        (tmp_path / "tuning" / name).mkdir(parents=True)
        (tmp_path / "tuning" / name / "tuning.txt").write_text("")
    assert plots.run_folder(tmp_path, "tuning", "typ", "tuning.txt", "_vcm_0.77").name == "typ_vcm_0.77"
    with pytest.raises(MeasureError, match="2 run folders"):
        plots.run_folder(tmp_path, "tuning", "typ", "tuning.txt")
