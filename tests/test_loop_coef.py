"""Tests of the loop coefficients and the load's reset residue (bench/loopcoef.py) on a loop of
known a1 and a2."""

import numpy as np
import pytest

import loopcoef

VDD, T, DS, TN, DT = 1.2, 50e-9, 10e-9, 0.5e-9, 0.02e-9
G1, G2 = 0.4 / T, 1 / (0.4 * T)


def spans(periods):
    """Closed spans of smp, d1 and d2 per bank, in the order of the design notes' phase table."""
    out = {name + bank: [] for name in ("smp", "d1", "d2") for bank in "ab"}
    for k in range(-2, periods + 2):
        bank, other = ("a", "b") if k % 2 == 0 else ("b", "a")
        edge, sample = k * T, k * T + DS
        out["smp" + bank].append((sample - 2 * T + 2 * TN, sample))
        out["d2" + bank].append((sample + TN, edge + T))
        out["d1" + other].append((edge + TN, edge + DS - TN))
    return out


def phase_lines(t, closed):
    lines = {}
    for name, rows in closed.items():
        on = np.zeros_like(t, dtype=bool)
        for start, end in rows:
            on |= (t >= start) & (t < end)
        lines[name] = VDD * on
        lines[name + "b"] = VDD * ~on
    return lines


def loop(a1, a2, periods=24, offset=1e-3):
    """A discrete loop on the phase table: v1 integrates the input and v2 integrates v1; each
    dump moves its integrator evenly over the first 3 ns of its window by the design's step for
    the sample it carries, times a1 or a2, plus a fixed offset."""
    t = np.arange(0, periods * T, DT)
    closed = spans(periods)
    lines = phase_lines(t, closed)
    vin = 0.25 * np.sin(2 * np.pi * 1.1e6 * t)
    held = {"a": 0.0, "b": 0.0}
    rate1, rate2 = np.zeros_like(t), np.zeros_like(t)
    v1, v2 = np.zeros_like(t), np.zeros_like(t)
    d1 = {bank: closed["d1" + bank] for bank in "ab"}
    d2 = {bank: closed["d2" + bank] for bank in "ab"}
    samples = sorted((end, bank) for bank in "ab" for _, end in closed["smp" + bank])
    next_sample = 0
    for i in range(1, len(t)):
        while next_sample < len(samples) and samples[next_sample][0] <= t[i - 1]:
            held[samples[next_sample][1]] = v2[i - 1]
            next_sample += 1
        step1 = step2 = 0.0
        for bank in "ab":
            for start, _ in d1[bank]:
                if start <= t[i - 1] < start + 3e-9:
                    step1 += (0.4 * a1 * held[bank] + offset) / 3e-9
            for start, _ in d2[bank]:
                if start <= t[i - 1] < start + 3e-9:
                    step2 += (a2 * held[bank] + offset) / 3e-9
        rate1[i], rate2[i] = step1, step2
        v1[i] = v1[i - 1] + (G1 * vin[i - 1] - step1) * DT
        v2[i] = v2[i - 1] + (G2 * v1[i - 1] - step2) * DT
    return t, lines, v1, v2, vin


@pytest.fixture(scope="module")
def known():
    return loop(1.04, 2.05)


def test_known_coefficients(known):
    t, lines, v1, v2, vin = known
    zero = np.zeros_like(t)
    a1, a2, left = loopcoef.coefficients(t, lines, VDD, 4 * T, 22 * T, v1, v2, vin, zero, zero)
    assert left == 0
    # a factor of 2 or a swapped sign is far outside these
    assert a1 == pytest.approx(1.04, abs=0.005)
    assert a2 == pytest.approx(2.05, abs=0.01)


def test_summing_node_is_taken_off_the_input(known):
    t, lines, v1, v2, vin = known
    # the same loop with half the input reaching the resistors as a summing-node swing: the
    # resistors then see vin - g = vin / 2, so v1 must be rebuilt to match
    g1 = vin / 2
    area = np.concatenate(([0], np.cumsum(0.5 * (g1[1:] + g1[:-1]) * np.diff(t))))
    zero = np.zeros_like(t)
    a1, _, _ = loopcoef.coefficients(t, lines, VDD, 4 * T, 22 * T, v1 - G1 * area, v2, vin, g1, zero)
    assert a1 == pytest.approx(1.04, abs=0.005)


def dump_rows(g_node=0.0):
    """An integrator over ten periods with a dump 1 ns into each, done within 3 ns, its capacitor
    on the summing node for 10 ns; the summing node sits at g_node times the input, and the
    output follows it by -(1 + p) with p = 0.1 off and 2.1 on."""
    t = np.arange(0, 10 * T, DT)
    u = 0.2 * np.cos(2 * np.pi * 1e6 * t)
    starts = np.arange(1, 9) * T + 1e-9
    held = np.array([0.3, -0.2, 0.1, 0.25, -0.3, 0.05, -0.15, 0.2])
    g = g_node * u
    area = np.concatenate(([0], np.cumsum(0.5 * ((u - g)[1:] + (u - g)[:-1]) * np.diff(t))))
    on = np.zeros_like(t, dtype=bool)
    v = G1 * area
    for start, h in zip(starts, held):
        v -= (0.4 * 1.03 * h) * np.clip((t - start) / 3e-9, 0, 1)
        on |= (t >= start) & (t < start + 10e-9)
    v -= np.where(on, 3.1, 1.1) * g
    ones, zeros = np.ones(8), np.zeros(8)
    rows = np.vstack([np.column_stack([starts - 0.2e-9, starts + 9.8e-9, zeros, ones]),
                      np.column_stack([starts + 4e-9, starts + 9.8e-9, ones, ones]),
                      np.column_stack([starts[:-1] + 15e-9, starts[1:] - 0.2e-9, zeros[1:], zeros[1:]])])
    return t, v, u - g, g, rows, np.concatenate([held, np.full(15, np.nan)])


def test_fit_known_answer_and_sign():
    t, v, u, g, rows, held = dump_rows()
    assert loopcoef.fit(t, v, u, g, rows, held, 0.4)[0] == pytest.approx(1.03, abs=1e-3)
    # a dump that adds instead of subtracting reads as a negative coefficient
    area = np.concatenate(([0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))))
    assert loopcoef.fit(t, 2 * G1 * area - v, u, g, rows, held, 0.4)[0] == pytest.approx(-1.03, abs=1e-3)


def test_fit_takes_the_summing_node_out():
    t, v, u, g, rows, held = dump_rows(g_node=0.05)
    coef, p_ratio = loopcoef.fit(t, v, u, g, rows, held, 0.4)
    assert coef == pytest.approx(1.03, abs=1e-3)
    assert p_ratio == pytest.approx(21, rel=0.01)


def test_fit_refuses_bad_input():
    t, v, u, g, rows, held = dump_rows()
    with pytest.raises(ValueError):
        loopcoef.fit(t, v[:-1], u, g, rows, held, 0.4)
    with pytest.raises(ValueError):
        loopcoef.fit(t, v, u, g, rows, held[:-1], 0.4)
    with pytest.raises(ValueError):
        loopcoef.fit(t, np.where(t > 3 * T, np.nan, v), u, g, rows, held, 0.4)
    with pytest.raises(ValueError):
        loopcoef.fit(t, v, u, g, rows[:, [1, 0, 2, 3]], held, 0.4)
    with pytest.raises(ValueError):
        loopcoef.fit(t, v, u, g, rows + [5 * T, 5 * T, 0, 0], held, 0.4)
    with pytest.raises(ValueError):
        loopcoef.fit(t, v, u, g, rows, np.where(np.isnan(held), np.nan, 0.1), 0.4)
    with pytest.raises(ValueError):
        loopcoef.fit(t, v, u, g, rows, np.where(np.arange(23) < 2, held, np.nan), 0.4)


def test_no_dump_in_the_record(known):
    t, lines, v1, v2, vin = known
    quiet = {**lines, "d1a": 0 * t, "d1ab": VDD + 0 * t, "d1b": 0 * t, "d1bb": VDD + 0 * t}
    zero = np.zeros_like(t)
    with pytest.raises(ValueError):
        loopcoef.coefficients(t, quiet, VDD, 4 * T, 22 * T, v1, v2, vin, zero, zero)


def load(held, left, periods=6):
    """vout holding each value until the edge, then reset to what is left from 2 ns on."""
    t = np.arange(0, (periods + 1) * T, DT)
    vout = np.zeros_like(t)
    for k in range(periods):
        edge = (k + 1) * T
        vout = np.where((t >= edge - T + 12e-9) & (t < edge + 2e-9), held[k], vout)
        vout = np.where((t >= edge + 2e-9) & (t < edge + 12e-9), left[k], vout)
    return t, vout, (np.arange(periods) + 1) * T


def test_load_residue_known_answer():
    held = [0.2, -0.3, 0.01, 0.25, -0.2, 0.28]
    left = [0.0002, 0.0006, 0.001, -0.0001, 0.0001, -0.00028]
    t, vout, edges = load(held, left)
    # 0.01 holds less than half the peak and is left out; the worst is 0.0006 / 0.3
    assert loopcoef.load_residue(t, vout, edges, 0.2e-9) == pytest.approx(0.2, rel=1e-6)


def test_load_residue_refuses_bad_input():
    held = [0.2, -0.3, 0.25, 0.1, -0.2, 0.28]
    t, vout, edges = load(held, [0] * 6)
    with pytest.raises(ValueError):
        loopcoef.load_residue(t, vout, edges + 2 * T, 0.2e-9)
    with pytest.raises(ValueError):
        loopcoef.load_residue(t, vout, [], 0.2e-9)
    with pytest.raises(ValueError):
        loopcoef.load_residue(t, np.full_like(vout, np.nan), edges, 0.2e-9)
    with pytest.raises(ValueError):
        loopcoef.load_residue(t, 0 * vout, edges, 0.2e-9)
