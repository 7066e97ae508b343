# =============================================================================
# tests/test_budget.py  Offset budget: netlist reading, currents, sums
# =============================================================================
import math

import pytest

from measure import MeasureError
from measure import budget

NETLIST = """
.subckt v2i vdd vss en inp inn ibias iplus iminus
xpair_p drain_p inp source_p vss sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ pair
xmirror_in_p1 mirror_p gate_p vdd vdd sg13_lv_pmos w=5u l=8.6u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ unit
xdegeneration source_p source_n vss rppd w=1u l=33u b=10
.ends v2i
.subckt ring vdd rail vss en itune tap0 tap14
xinvert_p0 tap0 tap14 top0 rail sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinvert_n0 tap0 tap14 bottom0 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ring
"""


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_devices_of_one_subcircuit():
    found = budget.devices(NETLIST, "v2i", "xdut.xcore.xv2ia")
    assert [device.path for device in found] == ["xdut.xcore.xv2ia.xpair_p", "xdut.xcore.xv2ia.xmirror_in_p1"]
    pair, unit = found
    assert pair.kind == "nmos" and unit.kind == "pmos"
    assert pair.area == pytest.approx(64.0)
    # Pelgrom: 3.9 mV um over 8 um, 0.5 %um over 8 um
    assert pair.sigma_vt == pytest.approx(3.9e-3 / 8)
    assert pair.sigma_beta == pytest.approx(0.5e-2 / 8)
    assert unit.sigma_vt == pytest.approx(2.2e-3 / math.sqrt(43))


COMPOSITE = """
.subckt ring vdd rail vss en itune tap0 tap14
xdiode1 itune itune diode1 vss sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ row 1
xdiode2 diode1 itune vss vss sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ row 2
xbias_p1 bias_p bias_p upper1 rail sg13_lv_pmos w=8u l=1u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ row 1
xstarve_n0 bottom0 itune vss vss sg13_lv_nmos w=1.5u l=3u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends ring
"""


def test_composite_rows_match_as_one_device():
    units = budget.devices(COMPOSITE, "ring", "xdut.xcore.xringa")
    assert [unit.units for unit in units] == [6, 6, 4, 1]
    parts = {part.path: part for part in budget.composites(units)}
    assert sorted(parts) == ["xdut.xcore.xringa.xbias_p", "xdut.xcore.xringa.xdiode"]
    diode = parts["xdut.xcore.xringa.xdiode"]
    # twelve units of 4.5 um2
    assert diode.area == pytest.approx(54.0)
    assert diode.sigma_vt == pytest.approx(3.9e-3 / math.sqrt(54.0))
    assert parts["xdut.xcore.xringa.xbias_p"].area == pytest.approx(32.0)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no MOS devices"):
        budget.devices(NETLIST, "bias", "xdut.xbias")


def test_ring_is_cut_at_stage_zero():
    cut = budget.open_ring(NETLIST)
    assert "xinvert_p0 tap0 vss top0" in cut and "xinvert_n0 tap0 vss bottom0" in cut


def test_ring_without_stage_zero_fails():
    with pytest.raises(MeasureError, match="stage-0"):
        budget.open_ring(NETLIST.replace("tap14 top0", "tap13 top0"))


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

LOG = """step 0
v(xdut.xcore.itune_a) = 5.0e-01
v(xdut.xcore.tune_a) = 4.6e-01
v(xdut.xcore.itune_b) = 5.0e-01
v(xdut.xcore.tune_b) = 4.5e-01
step 1
v(xdut.xcore.itune_a) = 5.0e-01
v(xdut.xcore.tune_a) = 4.5e-01
v(xdut.xcore.itune_b) = 5.0e-01
v(xdut.xcore.tune_b) = 4.6e-01
"""


def test_currents_from_a_log():
    (a0, b0), (a1, b1) = budget.currents(LOG, 2)
    assert a0 == pytest.approx(4e-6) and b0 == pytest.approx(5e-6)
    assert a1 == pytest.approx(5e-6) and b1 == pytest.approx(4e-6)


def test_step_without_currents_fails():
    with pytest.raises(MeasureError, match="operating point 1"):
        budget.currents(LOG.split("step 1")[0], 2)


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        budget.currents(LOG.replace("= 4.5e-01", "= nan?"), 2)


# -----------------------------------------------------------------------------
# Sums
# -----------------------------------------------------------------------------

def test_offset_sign_and_scale():
    # 1% more current in ring A over a span of 1.0 of I0 is +1% of span
    assert budget.offset_pct(1.005e-6, 0.995e-6, 1.0) == pytest.approx(1.0)
    assert budget.offset_pct(0.995e-6, 1.005e-6, 1.0) == pytest.approx(-1.0)
    assert budget.offset_pct(1.005e-6, 0.995e-6, 0.5) == pytest.approx(2.0)


def test_root_sum_of_squares():
    assert budget.combine([0.3, 0.4]) == pytest.approx(0.5)
    assert budget.combine([0.4, 0.3]) == pytest.approx(0.5)


def test_table_lists_every_group(tmp_path):
    table = [("tails", 0.3, 290.0, 1.8e-12, 13.8), ("ring starving NMOS", 0.2, 68.0, 0.0, float("nan"))]
    lines = budget.write_table(table, 0.36, 0.01, 1.0, tmp_path / "budget.rst")
    text = (tmp_path / "budget.rst").read_text()
    assert "   * - tails" in lines and "     - 0.300" in text and "     - 1800" in text
    assert "   * - total" in text and "     - 0.360" in text
