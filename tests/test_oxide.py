"""Tests of the gate-oxide figure (bench/oxide.py) on a small netlist with known voltages."""

import numpy as np
import pytest

import oxide

NETLIST = """title
.subckt booster in h vdd vss
XMN n1 in vss vss sg13_lv_nmos w=1u l=0.13u as='(1u /1 )*(0.34u)'
+ ad=1p
XMP h n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XC h n1 cap_cmim w=5u l=5u
.ends
.subckt gate a b en vdd vss
XMN a en b vss sg13_lv_nmos w=wn l=l ng=nf
XMP a vss b vdd sg13_lv_pmos w=1u l=0.13u
.ends
* a block drawn and extracted: the booster's nets are named xbst_node
.subckt drawn a b en vdd vss
X1 a h b vss sg13_lv_nmos w=1u l=0.3u
X2 xbst_n1 en vss vss sg13_lv_nmos w=1u l=0.13u
X3 h xbst_n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
X4 vdd en vss vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt top in a b vdd vss
xb in h vdd vss booster
xg a b h vdd vss gate
.ends
Xdut in a b vdd 0 top
Xd a b in vdd 0 drawn
.end
"""
LINES = ("xdut.h", "xd.h")
BOOSTERS = ("xdut.xb.", "xd.xbst_")


def devices():
    return oxide.boosted_devices(oxide.flatten(*oxide.parse(NETLIST)), LINES, BOOSTERS)


def test_flatten_names_and_selection():
    chosen = {d[0]: d[1:] for d in devices()}
    assert chosen == {
        "xdut.xb.xmn": ("xdut.xb.n1", "in", "0", "0"),
        "xdut.xb.xmp": ("xdut.h", "xdut.xb.n1", "vdd", "vdd"),
        "xdut.xg.xmn": ("a", "xdut.h", "b", "0"),
        "xd.x1": ("a", "xd.h", "b", "0"),
        "xd.x2": ("xd.xbst_n1", "in", "0", "0"),
        "xd.x3": ("xd.h", "xd.xbst_n1", "vdd", "vdd"),
    }


def test_largest_known_answer():
    t = np.linspace(0, 1, 11)
    volts = {"in": 0 * t + 1.2, "vdd": 0 * t + 1.2, "a": 0.3 + 0 * t, "b": 0.9 + 0 * t,
             "xdut.h": 1.5 * t, "xdut.xb.n1": 0 * t, "xd.h": 0 * t + 1.2, "xd.xbst_n1": 0 * t}
    # xdut.h reaches 1.5 V against the bulk at 0; a at -0.2 V in one sample makes it 1.7 V
    assert oxide.largest(devices(), volts) == pytest.approx(1.5)
    volts["a"] = np.where(t == 1, -0.2, 0.3)
    assert oxide.largest(devices(), volts) == pytest.approx(1.7)


def test_missing_node_or_device_fails():
    t = np.linspace(0, 1, 11)
    volts = {"in": 0 * t, "vdd": 0 * t, "a": 0 * t, "b": 0 * t, "xdut.h": 0 * t}
    with pytest.raises(ValueError):
        oxide.largest(devices(), volts)
    with pytest.raises(ValueError):
        oxide.boosted_devices(oxide.flatten(*oxide.parse(NETLIST)), ("xdut.h", "nowhere"), BOOSTERS)
    with pytest.raises(ValueError):
        oxide.boosted_devices(oxide.flatten(*oxide.parse(NETLIST)), LINES, ("xdut.xq.",))
    with pytest.raises(ValueError):
        oxide.parse(".subckt booster in h vdd vss\nXMN n1 in vss vss sg13_lv_nmos\n")
    with pytest.raises(ValueError):
        oxide.flatten(*oxide.parse(".subckt g a b\n.ends\nX1 a g\n"))


def test_read_wrdata(tmp_path):
    path = tmp_path / "oxide.dat"
    path.write_text(" time v(xdut.h) v(a)\n 0 1.0 0.5\n 1e-9 1.5 0.4\n")
    volts = oxide.read(path)
    assert volts["xdut.h"] == pytest.approx([1.0, 1.5])
    path.write_text(" time v(xdut.h) v(a)\n 0 1.0\n")
    with pytest.raises(ValueError):
        oxide.read(path)
