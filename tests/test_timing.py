"""Tests of the whole-loop timing figures (bench/timing.py) on phase lines with known edges."""

import numpy as np
import pytest

import timing

VDD, T, EDGE = 1.2, 50e-9, 0.1e-9


def line(t, spans, high=True):
    """A phase line active during each (start, end) span, with 0.1 ns linear edges."""
    v = np.zeros_like(t)
    for start, end in spans:
        up = np.clip((t - start) / EDGE + 0.5, 0, 1)
        down = np.clip((t - end) / EDGE + 0.5, 0, 1)
        v = np.maximum(v, up - down)
    return VDD * (v if high else 1 - v)


def loop(periods=8, ds=10e-9, tn=0.6e-9, lag=0.3e-9, d1_end=None, reclose=0.0):
    """Phase lines of the design notes' table, bank a sampling on even edges."""
    t = np.arange(0, periods * T, 0.02e-9)
    d1_end = ds - tn if d1_end is None else d1_end
    spans = {name: [] for name in timing.SWITCHES}
    for k in range(-2, periods + 2):
        bank, other = ("a", "b") if k % 2 == 0 else ("b", "a")
        edge, sample = k * T, k * T + ds
        spans["smp" + bank] += [(sample - 2 * T + tn + lag + reclose, sample)]
        spans["trk" + bank] += [(sample - T + 2 * tn, sample + lag)]
        spans["out" + bank] += [(sample + 2 * tn, edge + T)]
        spans["d2" + bank] += [(sample + 2 * tn, edge + T)]
        spans["d1" + other] += [(edge + tn, edge + d1_end)]
        spans["p1"] += [(edge + tn, edge + d1_end)]
        spans["p2"] += [(sample + 2 * tn, edge + T)]
    lines = {}
    for name in timing.SWITCHES:
        lines[name] = line(t, spans[name])
        lines[name + "b"] = line(t, spans[name], high=False)
    clk = line(t, [(k * T, k * T + T / 2) for k in range(periods + 1)])
    return t, lines, clk


def test_known_windows():
    t, lines, clk = loop()
    fig = timing.windows(t, lines, clk, VDD, 2 * T + 2e-9, 7 * T + 2e-9)
    assert fig["ds_min_ns"] == pytest.approx(10.0, abs=0.01)
    assert fig["ds_max_ns"] == pytest.approx(10.0, abs=0.01)
    assert fig["d1_min_ns"] == pytest.approx(10.0 - 1.2, abs=0.01)
    assert fig["trk_after_smp_ns"] == pytest.approx(0.3, abs=0.01)
    # the shortest gaps are d1 after out, and out after d1's end (tn)
    assert fig["tn_min_ns"] == pytest.approx(0.6, abs=0.01)
    assert fig["tn_smp_trk_ns"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("reclose, pairs, smp_trk", [(0.4e-9, 0.6, 1.0), (-0.3e-9, 0.6, 0.3)])
def test_smallest_non_overlap_of_either_kind(reclose, pairs, smp_trk):
    t, lines, clk = loop(reclose=reclose)
    fig = timing.windows(t, lines, clk, VDD, 2 * T + 2e-9, 7 * T + 2e-9)
    assert fig["tn_pairs_ns"] == pytest.approx(pairs, abs=0.01)
    assert fig["tn_smp_trk_ns"] == pytest.approx(smp_trk, abs=0.01)
    assert fig["tn_min_ns"] == pytest.approx(min(pairs, smp_trk), abs=0.01)


def test_overlap_is_negative_in_either_order():
    t, lines, clk = loop(d1_end=11.7e-9)
    fig = timing.windows(t, lines, clk, VDD, 2 * T + 2e-9, 7 * T + 2e-9)
    # d1 now ends 0.5 ns after out and d2 of the other bank have closed
    assert fig["tn_min_ns"] == pytest.approx(-0.5, abs=0.01)
    a = np.array([[1.0, 2.0, 1], [5.0, 6.0, 1]])
    b = np.array([[2.5, 4.0, 1]])
    assert timing.min_gap(a, b) == pytest.approx(0.5)
    assert timing.min_gap(b, a) == pytest.approx(0.5)
    c = np.array([[1.5, 3.0, 1]])
    assert timing.min_gap(a, c) == pytest.approx(-0.5)
    assert timing.min_gap(c, a) == pytest.approx(-0.5)


def test_residue_known_answer_and_order():
    t = np.arange(0, 4 * T, 0.02e-9)
    d1 = line(t, [(k * T + 1e-9, k * T + 9e-9) for k in range(4)])
    held = np.array([0.2, -0.3, 0.25, -0.1])
    left = np.array([0.004, -0.009, 0.005, 0.05])
    vco = np.zeros_like(t)
    for k in range(4):
        vco = np.where((t >= k * T) & (t < k * T + 5e-9), held[k], vco)
        vco = np.where((t >= k * T + 5e-9) & (t < (k + 1) * T), left[k], vco)
    worst, slope = timing.residue(t, d1, vco, VDD, 0, 4 * T)
    # the last dump holds less than half the largest value, so only 2, 3 and 2 % count
    assert worst == pytest.approx(3.0, abs=0.01)
    # the same dumps in the other order give the same worst
    order = [2, 3, 0, 1]
    vco2 = np.zeros_like(t)
    for k, j in enumerate(order):
        vco2 = np.where((t >= k * T) & (t < k * T + 5e-9), held[j], vco2)
        vco2 = np.where((t >= k * T + 5e-9) & (t < (k + 1) * T), left[j], vco2)
    worst2, slope2 = timing.residue(t, d1, vco2, VDD, 0, 4 * T)
    assert worst2 == pytest.approx(worst) and slope2 == pytest.approx(slope)


def test_a_line_that_never_switches_fails():
    t, lines, clk = loop()
    lines["d1b"] = np.zeros_like(t)
    lines["d1bb"] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        timing.windows(t, lines, clk, VDD, 2 * T + 2e-9, 7 * T + 2e-9)
