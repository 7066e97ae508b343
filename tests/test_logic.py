# =============================================================================
# tests/test_logic.py  Figures of the decimator bench and reset test
# =============================================================================
import pytest

from measure import MeasureError
from measure.logic import figure, kit_models, main, simulate

CASES = "tests/cases"


def test_figure_reads_its_own_name():
    text = "words checked = 62\nunknown_outputs = 3\nfailures = 17\n"
    assert figure(text, "failures") == 17
    assert figure(text, "unknown_outputs") == 3


def test_figure_missing_fails():
    with pytest.raises(MeasureError):
        figure("words checked = 62\n", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_figure_garbled_fails(value):
    with pytest.raises(MeasureError):
        figure(f"failures = {value}\n", "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError):
        figure("failures = 0\nfailures = 4\n", "failures")


def test_kit_models_missing_fail(tmp_path):
    with pytest.raises(MeasureError):
        kit_models(None)
    with pytest.raises(MeasureError):
        kit_models(str(tmp_path))


def test_simulation_prints_known_figure(tmp_path):
    text = simulate("logic_figure", [f"{CASES}/logic_figure.sv"], tmp_path)
    assert figure(text, "failures") == 2


def test_fatal_simulation_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulate("logic_fatal", [f"{CASES}/logic_fatal.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulate("logic_figure", [f"{CASES}/no_such_bench.sv"], tmp_path)


def test_bench_without_its_model_fails(tmp_path, capsys):
    status = main(["logic", "--model", f"{CASES}/no_such_model.sv", "--out", str(tmp_path)])
    assert status == 1
    assert "failures =" not in capsys.readouterr().out
