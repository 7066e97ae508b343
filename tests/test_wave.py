# =============================================================================
# tests/test_wave.py  wrdata reader on good and broken tables
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.wave import read

CASES = Path(__file__).parent / "cases"


def test_good_table():
    table = read(CASES / "table_good.txt")
    assert table.names == ["time", "v(a)", "v(b)"]
    assert np.allclose(table["V(A)"], [0.0, 0.5, 1.0])
    assert np.allclose(table.x, [0.0, 1e-9, 2e-9])


@pytest.mark.parametrize("name, words", [
    ("table_garbled.txt", "not a number"),
    ("table_short_row.txt", "2 fields"),
    ("table_no_header.txt", "header"),
    ("no_such_table.txt", "no such table"),
])
def test_broken_tables_fail(name, words):
    with pytest.raises(MeasureError, match=words):
        read(CASES / name)


def test_missing_vector_fails():
    table = read(CASES / "table_good.txt")
    with pytest.raises(MeasureError, match="no vector"):
        table["v(c)"]
