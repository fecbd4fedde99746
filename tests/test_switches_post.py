"""Tests of the switches bench's worst-case picks (bench/switches_post.py)."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
import switches_post as sp

T, F = sp.T, sp.FSIG


def transient(held, v2, first=2, n=None, dt=0.05e-9):
    """A transient whose held output (read before each edge) and v2 (at each sampling instant)
    take the given per-sample values; the other columns are constant."""
    n = len(held) if n is None else n
    t = np.arange(0, (first + n + 1) * T + dt, dt)
    edges = np.arange(first, first + n)
    idx_read = np.searchsorted(t, (edges + 1) * T - sp.READ_BEFORE)
    vout = np.zeros_like(t)
    for k, e in enumerate(edges):   # each held value from its out window to the read
        vout[(t >= e * T + 11e-9) & (t <= (e + 1) * T)] = held[k]
    v2 = np.interp(t, edges * T + sp.T_SAMPLE, v2)
    assert idx_read[-1] < len(t)
    half = np.full_like(t, 0.6)
    return dict(t=t, vcm=half, voutp=half + vout / 2, voutn=half - vout / 2,
                v2p=half + v2 / 2, v2n=half - v2 / 2, v1p=half, v1n=half.copy())


def sine(n=40, first=2, amp=0.45, phase=0.3):
    ts = np.arange(first, first + n) * T + sp.T_SAMPLE
    return ts, amp * np.sin(2 * np.pi * F * ts + phase)


def test_held_known_answer():
    # a third harmonic over two whole periods is orthogonal to the fitted sine and constant: the
    # residual is the harmonic itself, whose largest magnitude on these instants is exactly h
    ts, y = sine(phase=0.0)
    h = 1e-3
    th = 2 * np.pi * F * (ts - sp.T_SAMPLE)
    held = y + h * np.sin(3 * th)
    _, v2 = sine(amp=0.5, phase=0.0)
    fig = sp.held_figures(first=2, n=40, **transient(held, v2))
    assert fig["held_err_mv"] == pytest.approx(1.0, rel=1e-6)
    assert fig["held_sine_err_mv"] == pytest.approx(1.0, rel=1e-6)
    assert fig["held_alt_mv"] == pytest.approx(0.0, abs=1e-9)
    assert fig["held_gain"] == pytest.approx(0.9, rel=1e-6)
    assert fig["v2_err_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_held_worst_of_two_unequal_errors_both_orders(order):
    ts, y = sine()
    _, v2 = sine(amp=0.5)
    err = np.zeros(40)
    err[5], err[30] = (2e-3, -0.5e-3)[::order]
    for key in ("held_err_mv", "held_sine_err_mv"):
        small = sp.held_figures(first=2, n=40, **transient(y + err * 0.25, v2))[key]
        big = sp.held_figures(first=2, n=40, **transient(y + err, v2))[key]
        # the larger deviation wins wherever it sits, and scales with it
        assert big == pytest.approx(4 * small, rel=1e-6)
        assert 1.7 < big < 2.0


def test_held_line_follows_v2_where_the_sine_fit_does_not():
    # v2 itself distorted (a third harmonic) and the held output exactly 0.9 x v2 plus 0.2 ns of
    # lag on v2's slope (int2's input v1 here): no deviation from the line, 0.9 mV from the sine
    ts, v2 = sine(amp=0.5, phase=0.0)
    th = 2 * np.pi * F * (ts - sp.T_SAMPLE)
    v2 = v2 + 1e-3 * np.sin(3 * th)
    slope = np.gradient(v2, ts)
    tr = transient(0.9 * (v2 - 0.2e-9 * slope), v2)
    edges = np.arange(2, 42)
    v1 = np.interp(tr["t"], edges * T + sp.T_SAMPLE, slope * 1e-8)
    tr["v1p"], tr["v1n"] = 0.6 + v1 / 2, 0.6 - v1 / 2
    fig = sp.held_figures(first=2, n=40, **tr)
    assert fig["held_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert fig["held_sine_err_mv"] > 0.8


def test_held_odd_terms_known_answer():
    # held output 0.88 x v2 + k3 x v2^3 + k5 x v2^5 plus 0.2 ns of lag on v2's slope (v1 here):
    # both terms come back whatever the lag, and are zero for a straight line
    ts, v2 = sine(amp=0.5, phase=0.4)
    slope = np.gradient(v2, ts)
    edges = np.arange(2, 42)
    for k3, k5 in ((0.027, -0.045), (0.012, 0.0), (0.0, 0.0)):
        tr = transient(0.88 * (v2 - 0.2e-9 * slope) + k3 * v2 ** 3 + k5 * v2 ** 5, v2)
        v1 = np.interp(tr["t"], edges * T + sp.T_SAMPLE, slope * 1e-8)
        tr["v1p"], tr["v1n"] = 0.6 + v1 / 2, 0.6 - v1 / 2
        fig = sp.held_figures(first=2, n=40, **tr)
        assert fig["held_cubic"] == pytest.approx(k3, abs=1e-6)
        assert fig["held_quintic"] == pytest.approx(k5, abs=1e-5)


def test_held_transient_that_stops_early_fails():
    ts, y = sine()
    _, v2 = sine(amp=0.5)
    tr = transient(y, v2)
    cut = tr["t"] < 30 * T
    with pytest.raises(SystemExit):
        sp.held_figures(first=2, n=40, **{k: v[cut] for k, v in tr.items()})


def ron_curves(**over):
    vs = np.arange(0.3, 0.901, 0.05)
    ron = {u: np.full(len(vs), 100.0) for u in sp.USES}
    ron["smp"] = np.full(len(vs), 10.0)
    ron.update(over)
    return vs, ron


def test_ron_known_answer():
    vs, ron = ron_curves()
    fig = sp.ron_figures(vs, ron)
    # every curve flat: max = min = at 0.6 V; tau_d1_max = (100 + 10) ohm x 4 pF = 0.44 ns
    assert fig["ron_d1_max_ohm"] == pytest.approx(100)
    assert fig["ron_d1_ratio"] == pytest.approx(1)
    assert fig["tau_d1_max_ns"] == pytest.approx(0.44)
    assert fig["tau_trk_ns"] == pytest.approx((100 * 4e-12 + 10 * 8e-12) * 1e9)
    assert fig["tau_d2_ns"] == pytest.approx(0.44)
    assert fig["ron_smp_ohm"] == pytest.approx(10)


@pytest.mark.parametrize("use, key", [("d1", "tau_d1_max_ns"), ("trk", "tau_trk_ns"),
                                      ("d2", "tau_d2_ns"), ("out", "tau_out_ns")])
@pytest.mark.parametrize("order", [1, -1])
def test_ron_worst_of_unequal_values_both_orders(use, key, order):
    vs, _ = ron_curves()
    r = np.linspace(100.0, 300.0, len(vs))[::order]
    r[len(r) // 2] = 150.0
    _, ron = ron_curves(**{use: r})
    fig = sp.ron_figures(vs, ron)
    assert fig[f"ron_{use}_max_ohm"] == pytest.approx(300)
    assert fig[f"ron_{use}_min_ohm"] == pytest.approx(100)
    assert fig[f"ron_{use}_vcm_ohm"] == pytest.approx(150)
    assert fig[f"ron_{use}_ratio"] == pytest.approx(3)
    flat = sp.ron_figures(*ron_curves(**{use: np.full(len(vs), 300.0)}))
    assert fig[key] == pytest.approx(flat[key])


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_worst_both_orders(order):
    t = np.linspace(0, 1e-6, 1001)
    vdd = np.full_like(t, 1.2)
    a = np.where((t > 0.3e-6) & (t < 0.4e-6), 1.50, 1.2)
    b = np.where((t > 0.6e-6) & (t < 0.7e-6), 1.40, 0.0)
    lines = [a, b][::order]
    assert sp.oxide_max(t, vdd, lines) == pytest.approx(1.5)
    # an undershoot to -0.3 V puts vdd + 0.3 across the oxide
    lines.append(np.where(t > 0.9e-6, -0.3, 0.6))
    assert sp.oxide_max(t, vdd, lines) == pytest.approx(1.5)
    lines.append(np.where(t > 0.95e-6, -0.5, 0.6))
    assert sp.oxide_max(t, vdd, lines) == pytest.approx(1.7)
    # the start-up is left out
    early = np.where(t < 50e-9, 2.0, 0.6)
    assert sp.oxide_max(t, vdd, [early]) == pytest.approx(1.2 - 0.6)


def run_post(folder):
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("")
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(BENCH / "switches_post.py")], env=env,
                          capture_output=True, text=True)


def test_missing_files_fail(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("bad", ["ron.txt", "switches.dat", "boost.dat"])
def test_garbled_file_fails(tmp_path, bad):
    vs, ron = ron_curves()
    np.savetxt(tmp_path / "ron.txt", np.column_stack([vs, *ron.values()]))
    ts, y = sine(first=60)
    _, v2 = sine(first=60, amp=0.5)
    tr = transient(y, v2, first=60)
    cols = [tr["t"], tr["vcm"] * 2, tr["vcm"], tr["voutp"], tr["voutn"], tr["v2p"], tr["v2n"],
            tr["vcm"], tr["vcm"], tr["v1p"], tr["v1n"]]
    np.savetxt(tmp_path / "switches.dat", np.column_stack(cols), header="names", comments="")
    np.savetxt(tmp_path / "boost.dat", np.column_stack([tr["t"], *[tr["vcm"] * 2] * 9]),
               header="names", comments="")
    good = run_post(tmp_path)
    assert good.returncode == 0, good.stderr
    assert "held_err_mv = " in good.stdout
    (tmp_path / bad).write_text("v-sweep r_trk\n0.3 100\n0.35 oops\nnot a number at all\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
