# =============================================================================
# tests/test_moved.py  Figure moves between two records
# =============================================================================
import pytest

from measure import MeasureError, moved

LIMITS = """
kind = "models"

[[spec]]
name = "inl"
figure = "tuning.inl_pct"
max = 0.5

[[spec]]
name = "offset_nominal"
figure = "tuning.offset_pct"
min = -3.0
max = 3.0

[[spec]]
name = "ring_fmin"
figure = "tuning.fmin_mhz"
min = 0.5
"""


def values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},%,schematic" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def limits(tmp_path):
    path = tmp_path / "rows.limits.toml"
    path.write_text(LIMITS)
    return str(path)


def test_tenth_of_each_limit(tmp_path):
    assert moved.tenths([limits(tmp_path)]) == pytest.approx({"inl": 0.05, "offset_nominal": 0.3, "ring_fmin": 0.05})


def test_moves_matched_without_the_swept_parameter(tmp_path, capsys):
    base = values(tmp_path / "base", [("inl", "typ vcm=0.77", 0.120), ("offset_nominal", "typ vcm=0.77", -0.10)])
    later = values(tmp_path / "later", [("inl", "typ late=2.0 vcm=0.77", 0.150),
                                        ("offset_nominal", "typ late=2.0 vcm=0.77", 0.05)])
    assert moved.main(["moved", str(base), str(later), limits(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "+0.0300" in out and "+0.1500" in out
    # the offset's move is half of its tenth, the larger share
    assert "largest move 60.0%" in out


@pytest.mark.parametrize("order", [(0.02, 0.08), (0.08, 0.02)])
def test_a_move_over_a_tenth_fails_in_either_row(tmp_path, capsys, order):
    base = values(tmp_path / "base", [("inl", "typ vcm=0.77", 0.1), ("inl", "typ vcm=0.83", 0.1)])
    later = values(tmp_path / "later", [("inl", "typ late=2.0 vcm=0.77", 0.1 + order[0]),
                                        ("inl", "typ late=2.0 vcm=0.83", 0.1 - order[1])])
    assert moved.main(["moved", str(base), str(later), limits(tmp_path)]) == 1
    out = capsys.readouterr().out
    flagged = [line.split()[2] for line in out.splitlines() if line.endswith("  over")]
    assert flagged == ["vcm=0.83" if order[1] > order[0] else "vcm=0.77"]
    assert "largest move 160.0%" in out


def test_missing_figure_fails(tmp_path, capsys):
    base = values(tmp_path / "base", [("inl", "typ vcm=0.77", 0.1), ("inl", "typ vcm=0.83", 0.1)])
    later = values(tmp_path / "later", [("inl", "typ late=2.0 vcm=0.77", 0.1)])
    assert moved.main(["moved", str(base), str(later), limits(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    folder = values(tmp_path / "base", [("inl", "typ vcm=0.77", "0.1x")])
    with pytest.raises(MeasureError, match="not a number"):
        moved.read_values(folder)


def test_row_without_a_limit_fails(tmp_path):
    with pytest.raises(MeasureError, match="no limit"):
        moved.compare({("power", "typ"): 1.0}, {("power", "typ"): 1.0}, {"inl": 0.05})


def test_both_bounds_of_a_statistic_kept(tmp_path):
    folder = values(tmp_path / "base", [("offset", '"typ, 3sigma of 5 samples"', -1.4),
                                        ("offset", '"typ, 3sigma of 5 samples"', 1.2)])
    assert moved.read_values(folder) == {("offset", "typ, 3sigma of 5 samples"): -1.4,
                                         ("offset", "typ, 3sigma of 5 samples (upper)"): 1.2}
