# =============================================================================
# tests/test_results.py  Datasheet results table
# =============================================================================
import pytest

from measure import MeasureError, results

LIMITS = """
[[corner]]
name = "typ"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"
[[spec]]
name = "wakeup"
figure = "convert.settle_us"
max = 1.0
unit = "us"

[[spec]]
name = "ring_fmin"
figure = "tuning.fmin_mhz"
min = 0.5
unit = "MHz"

[[spec]]
name = "startup"
figure = "startup.current_ratio"
min = 0.99
max = 1.01

[[spec]]
name = "wakeup_fast"
figure = "convert.settle_us"
max = 0.5
stretch = true
"""


def write(tmp_path, rows):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return values, limits


@pytest.mark.parametrize("order", [(0.6, 0.8), (0.8, 0.6)])
def test_largest_figure_of_a_max_row_is_worst_in_either_order(order):
    assert results.worst(list(order), None, 1.0) == pytest.approx((0.8, 0.2))


@pytest.mark.parametrize("order", [(1.2, 0.7), (0.7, 1.2)])
def test_smallest_figure_of_a_min_row_is_worst_in_either_order(order):
    assert results.worst(list(order), 0.5, None) == pytest.approx((0.7, 0.2))


def test_two_sided_row_takes_the_nearer_bound():
    assert results.worst([0.995, 1.008], 0.99, 1.01) == pytest.approx((1.008, 0.002))


def test_table_gives_worst_margin_and_status(tmp_path):
    values, limits = write(tmp_path, [
        "wakeup,typ,0.64,us,schematic", "wakeup,slow_cold,0.78,us,schematic",
        "wakeup,slow_cold,0.70,us,schematic", "ring_fmin,fast_hot vcm=0.77,0.4,MHz,schematic",
        'startup,"typ, vcm 0.77",1.0,,schematic', "wakeup_fast,typ,0.64,us,schematic"])
    text = results.table(results.values(values), *results.limits(limits), "a test run")
    rows = text.split("   * - ")[1:]
    wakeup = next(row for row in rows if row.startswith("wakeup\n"))
    assert "0.78 (+0.22)" in wakeup and "0.64 (+0.36)" in wakeup and wakeup.rstrip().endswith("- met")
    fmin = next(row for row in rows if row.startswith("ring_fmin"))
    assert "0.4 (-0.1)" in fmin and fmin.rstrip().endswith("- missed")
    stretch = next(row for row in rows if row.startswith("wakeup_fast"))
    assert stretch.rstrip().endswith("stretch, missed")


def test_markdown_table_agrees_with_the_datasheet_table(tmp_path):
    values, limits = write(tmp_path, ["wakeup,typ,0.64,us,schematic", "wakeup,slow_cold,0.78,us,schematic",
                                      "ring_fmin,fast_hot vcm=0.77,0.4,MHz,schematic"])
    found, (corners, rows) = results.values(values), results.limits(limits)
    text = results.markdown(found, corners, rows, "a test run")
    wakeup = next(line for line in text.splitlines() if line.startswith("| wakeup |"))
    assert "| 0.64 (+0.36) | 0.78 (+0.22) |" in wakeup and wakeup.endswith("| met |")
    fmin = next(line for line in text.splitlines() if line.startswith("| ring_fmin |"))
    assert "0.4 (-0.1)" in fmin and fmin.endswith("| missed |")
    header = text.splitlines()[3]
    assert header.count("|") == len(corners) + 4 == text.splitlines()[4].count("|")


def test_garbled_value_fails(tmp_path):
    values, _ = write(tmp_path, ["wakeup,typ,fast,us,schematic"])
    with pytest.raises(MeasureError, match="not a number"):
        results.values(values)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        results.values(tmp_path / "absent.csv")


def test_table_without_its_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nwakeup,0.6\n")
    with pytest.raises(MeasureError, match="not a values table"):
        results.values(path)
