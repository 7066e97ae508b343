# =============================================================================
# tests/test_margins.py  Saturation margins: log reading
# =============================================================================
import pytest

from measure import MeasureError
from measure import margins
from measure.budget import Device

DEVICES = [Device("xdut.xcore.xv2ia.xmirror_in_p1", "pmos", 5e-6, 8.6e-6),
           Device("xdut.xcore.xringa.xbias_n1", "nmos", 1.5e-6, 3e-6, 6)]

LOG = """v(xdut.xcore.xv2ia.source_p) = 5.0e-01
v(xdut.xcore.xv2ia.source_n) = 3.0e-01
v(xdut.xcore.xv2ia.drain_p) = 8.0e-01
v(xdut.xcore.xv2ia.drain_n) = 9.0e-01
@n.xdut.xcore.xv2ia.xmirror_in_p1.nsg13_lv_pmos[vds] = -2.5e-01
@n.xdut.xcore.xv2ia.xmirror_in_p1.nsg13_lv_pmos[vdss] = -1.5e-01
@n.xdut.xcore.xringa.xbias_n1.nsg13_lv_nmos[vds] = 3.0e-01
@n.xdut.xcore.xringa.xbias_n1.nsg13_lv_nmos[vdss] = 3.2e-01
"""


def test_margins_of_both_polarities():
    nodes, found = margins.parse(LOG, DEVICES)
    assert found["xdut.xcore.xv2ia.xmirror_in_p1"] == pytest.approx(0.10)
    # a device below saturation reads negative
    assert found["xdut.xcore.xringa.xbias_n1"] == pytest.approx(-0.02)
    assert nodes["v(xdut.xcore.xv2ia.drain_p)"] - nodes["v(xdut.xcore.xv2ia.source_p)"] == pytest.approx(0.3)


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="xbias_n1"):
        margins.parse(LOG.replace("[vdss] = 3.2e-01", "[gm] = 1e-05"), DEVICES)


def test_missing_node_fails():
    with pytest.raises(MeasureError, match="drain_n"):
        margins.parse(LOG.replace("v(xdut.xcore.xv2ia.drain_n) = 9.0e-01\n", ""), DEVICES)
