"""Tests of the finger merge of int1's extracted netlist (layout/pexmerge.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "pexmerge.py"
import pexmerge

FINGERS = """* a pair of fingers, the second drawn mirrored, and one lone device
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
C1 a vss 2f
.ends cell
"""


def devices(text):
    return [line.split() for line in text if "sg13_lv" in line]


def test_mirrored_fingers_merge_with_their_areas():
    merged, before, after = pexmerge.merge(FINGERS.splitlines())
    assert (before, after) == (3, 2)
    pair = [d for d in devices(merged) if "ng=2" in d][0]
    params = dict(p.split("=") for p in pair[6:])
    assert pair[1:5] == ["a", "g", "b", "vss"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert float(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(params["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert "C1 a vss 2f" in merged


def test_different_widths_stay_apart():
    merged, _, _ = pexmerge.merge(FINGERS.splitlines())
    lone = [d for d in devices(merged) if "ng=1" in d]
    assert len(lone) == 1 and float(dict(p.split("=") for p in lone[0][6:])["w"]) == pytest.approx(1e-6)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        pexmerge.merge(["X1 a g b vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=0.5u"])


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True)
    assert run.returncode != 0
