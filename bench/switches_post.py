"""switches bench post-processing: Ron, the switches' time constants, the held-value error and the
gate oxide, each a worst over its sweep."""
import sys

import numpy as np

import samples

T = 50e-9
T_SAMPLE = 10.05e-9     # sampling instant after each rising edge: smp's falling edge, 10 to 10.1 ns
READ_BEFORE = 0.1e-9    # the held output is read this long before the next rising edge
FIRST_EDGE, N = 60, 40  # samples taken after edges 60 .. 99: two whole periods of the sine
FSIG = 1e6
CO, CF, CL, C1, CCM = 4e-12, 4e-12, 0.5e-12, 8.9e-12, 0.5e-12
USES = ("trk", "smp", "out", "d1", "d2", "rst", "cm")   # columns of ron.txt after the signal
V_MID = 0.6
T_STARTUP = 100e-9      # the supply ramps over 20 ns: the oxide figure starts after the first periods


def columns(name, ncol):
    """The columns of a wrdata file, checked for their count and for numbers only."""
    data = np.atleast_2d(samples.load(name) if name.endswith(".dat") else np.loadtxt(samples.run_dir() / name).T)
    if data.shape[0] != ncol or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        sys.exit(f"{name}: expected {ncol} columns of finite numbers, found shape {data.shape}")
    return data


def sine_fit(t, y, f=FSIG):
    """Least-squares fit of a*sin + b*cos + c at frequency f: (a, b, c) and the residuals."""
    m = np.column_stack([np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t), np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    return coef, y - m @ coef


def line_fit(x, y):
    """Least-squares fit of y on the columns of x and a constant: the residuals."""
    m = np.column_stack([*np.atleast_2d(x), np.ones(len(y))])
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    return y - m @ coef


def largest(x):
    """The largest magnitude in x."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        sys.exit("no finite values to pick the worst of")
    return float(np.max(np.abs(x)))


def held_figures(t, vcm, voutp, voutn, v2p, v2n, v1p, v1n, first=FIRST_EDGE, n=N):
    edges = np.arange(first, first + n)
    ts = edges * T + T_SAMPLE
    tr = (edges + 1) * T - READ_BEFORE
    if t[-1] < tr[-1]:
        sys.exit(f"the transient stopped at {t[-1]:.4e} s, before the last read at {tr[-1]:.4e} s")
    yp, yn = np.interp(tr, t, voutp), np.interp(tr, t, voutn)
    y = yp - yn
    v2 = np.interp(ts, t, v2p) - np.interp(ts, t, v2n)
    v1 = np.interp(ts, t, v1p) - np.interp(ts, t, v1n)
    (a, b, c), res = sine_fit(ts, y)
    (a2, b2, c2), res2 = sine_fit(ts, v2)
    amp, amp2 = np.hypot(a, b), np.hypot(a2, b2)
    gain = amp / amp2
    # phase of the held samples behind v2's at the same instants: the tracking lag
    lag = np.angle(complex(a2, b2) / complex(a, b)) / (2 * np.pi * FSIG)
    # held_err_mv: the largest deviation from a line in v2 and in int2's input v1 (which sets v2's
    # slope, and so the tracking lag), since v2 from int2 is no exact sine
    line = line_fit(np.vstack([v2, v1]), y)
    # held_cubic and held_quintic: the odd terms of the held output in v2 (V per V^3 and V^5),
    # fitted beside the line in v2 and v1 (the model's pedestal_cubic and pedestal_quintic, which it
    # puts on the output alone, as Co's charge sharing with the load's voltage-dependent junctions
    # would). A junction's capacitance is no polynomial, so one cubic over this bench's 0.5 V peak
    # would miss its curvature at the loop's smaller swing.
    m = np.column_stack([v2, v1, v2 ** 3, v2 ** 5, np.ones_like(v2)])
    cubic, quintic = np.linalg.lstsq(m, y, rcond=None)[0][2:4]
    return {
        "held_gain": gain,
        "held_gain_err_pct": (gain / (CO / (CO + CL)) - 1) * 100,
        "held_delay_ns": lag * 1e9,
        "held_offset_mv": c * 1e3,
        "held_cm_mv": np.mean((yp + yn) / 2 - np.interp(tr, t, vcm)) * 1e3,
        "held_err_mv": largest(line) * 1e3,
        "held_cubic": cubic,
        "held_quintic": quintic,
        "held_sine_err_mv": largest(res) * 1e3,
        "held_alt_mv": np.mean(line * (-1.0) ** edges) * 1e3,
        "held_amp_v": amp,
        "v2_amp_v": amp2,
        "v2_offset_mv": c2 * 1e3,
        "v2_err_mv": largest(res2) * 1e3,
    }


def ron_figures(vs, ron):
    """Largest, smallest, at 0.6 V and their ratio for each use; the time constants."""
    fig = {}
    for use in USES:
        if use == "smp":
            continue
        r = ron[use]
        rmax, rmin = largest(r), float(np.min(r))
        fig[f"ron_{use}_max_ohm"] = rmax
        fig[f"ron_{use}_min_ohm"] = rmin
        fig[f"ron_{use}_vcm_ohm"] = float(np.interp(V_MID, vs, r))
        fig[f"ron_{use}_ratio"] = rmax / rmin
    rsmp = float(np.interp(V_MID, vs, ron["smp"]))   # smp is the NMOS at 0 V: the sweep leaves it
    fig["ron_smp_ohm"] = rsmp
    rtrk, rd1 = ron["trk"], ron["d1"]
    # track: Co or Cf through trk, the shared bottom through smp with both; d1: Co through d1
    # and smp; d2: Cf through d2 and smp; out: Co in series with CL; reset C1; CMFB 0.5 pF
    fig["tau_trk_ns"] = (largest(rtrk) * CO + rsmp * (CO + CF)) * 1e9
    fig["tau_trk_ratio"] = (largest(rtrk) * CO + rsmp * (CO + CF)) / (np.min(rtrk) * CO + rsmp * (CO + CF))
    fig["tau_d1_ns"] = (np.interp(V_MID, vs, rd1) + rsmp) * CO * 1e9
    fig["tau_d1_max_ns"] = (largest(rd1) + rsmp) * CO * 1e9
    fig["tau_d2_ns"] = (largest(ron["d2"]) + rsmp) * CF * 1e9
    fig["tau_out_ns"] = (largest(ron["out"]) + rsmp) * (CO * CL / (CO + CL)) * 1e9
    fig["tau_rst1_ns"] = largest(ron["rst"]) * C1 * 1e9
    fig["tau_cmfb_ns"] = largest(ron["cm"]) * CCM * 1e9
    return fig


def oxide_max(t, vdd, lines, t0=T_STARTUP):
    """Largest voltage across a gate oxide: a boosted line (or its precharge gate) against vss,
    and vdd against a line's undershoot, from t0 on."""
    w = t >= t0
    if not np.any(w):
        sys.exit("the transient ends before the oxide window starts")
    return max(max(largest(v[w]), largest(vdd[w] - v[w])) for v in lines)


def main():
    ron = columns("ron.txt", 1 + len(USES))
    fig = ron_figures(ron[0], dict(zip(USES, ron[1:])))
    t, _vdd, vcm, voutp, voutn, v2p, v2n, _w1p, _w1n, v1p, v1n = columns("switches.dat", 11)
    fig.update(held_figures(t, vcm, voutp, voutn, v2p, v2n, v1p, v1n))
    b = columns("boost.dat", 10)
    fig["gate_oxide_max_v"] = oxide_max(b[0], b[1], b[2:])
    samples.report(fig)


if __name__ == "__main__":
    main()
