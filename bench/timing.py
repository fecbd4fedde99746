"""Switching windows, non-overlap and the int1 dump's residue, measured on the phase lines of a
whole-loop run (design review F1 and F2)."""
import numpy as np

# each phase drives the NMOS gates of its switches; its complement (suffix b) the PMOS gates
SWITCHES = "smpa trka outa d2a d1a smpb trkb outb d2b d1b p1 p2".split()
PHASES = [line for name in SWITCHES for line in (name, name + "b")]

# Switches that must never conduct together (each switch is its phase or its complement):
# out and d2 with d1 of either bank, trk with out, d2 and d1 of its bank, the banks' out and d2
# gates, and the CMFB clocks.
PAIRS = [("outa", "d1a"), ("outb", "d1b"), ("outa", "d1b"), ("outb", "d1a"), ("d2a", "d1a"),
         ("d2b", "d1b"), ("trka", "outa"), ("trka", "d2a"), ("trka", "d1a"), ("trkb", "outb"),
         ("trkb", "d2b"), ("trkb", "d1b"), ("outa", "outb"), ("d2a", "d2b"), ("p1", "p2")]


def crossings(t, v, level):
    """Rising and falling crossing times of v through level, linearly interpolated."""
    above = v > level
    i = np.flatnonzero(above[1:] != above[:-1])
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    rising = above[i + 1]
    return tc[rising], tc[~rising]


def intervals(t, v, level, high, t0, t1):
    """Active intervals of a line within [t0, t1], as (start, end, complete) rows.

    A line is active above level (high) or below it; an interval cut by t0 or t1 is not complete."""
    rise, fall = crossings(t, v, level)
    starts, ends = (rise, fall) if high else (fall, rise)
    events = sorted([(x, 1) for x in starts if t0 < x < t1] + [(x, 0) for x in ends if t0 < x < t1])
    on = (np.interp(t0, t, v) > level) == high
    rows, begin, whole = [], t0, False
    for x, is_start in events:
        if is_start and not on:
            begin, whole, on = x, True, True
        elif not is_start and on:
            rows.append((begin, x, whole))
            on = False
    if on:
        rows.append((begin, t1, False))
    return np.array(rows, dtype=float).reshape(-1, 3)


def union(a, b):
    """Merged intervals of two sets: a switch conducts while either of its gates is on."""
    rows = sorted(map(tuple, np.vstack([a, b])))
    merged = []
    for start, end, whole in rows:
        if merged and start <= merged[-1][1]:
            last = merged[-1]
            merged[-1] = (last[0], max(last[1], end), last[2] and whole)
        else:
            merged.append((start, end, whole))
    return np.array(merged, dtype=float).reshape(-1, 3)


def min_gap(a, b):
    """Smallest gap between any interval of a and any of b; negative when they overlap."""
    if len(a) == 0 or len(b) == 0:
        raise ValueError("a phase line never switched in the record")
    g = np.maximum(b[None, :, 0] - a[:, None, 1], a[:, None, 0] - b[None, :, 1])
    return float(g.min())


def windows(t, lines, clk, vdd, t0, t1):
    """Figures of the phase lines (dict name -> samples) over [t0, t1]: Ds per sample, every
    window, the non-overlap and the bottom-plate order, worst over the record."""
    half = vdd / 2
    act, switch = {}, {}
    for name in SWITCHES:
        act[name] = intervals(t, lines[name], half, True, t0, t1)
        act[name + "b"] = intervals(t, lines[name + "b"], half, False, t0, t1)
        switch[name] = union(act[name], act[name + "b"])
    edges, _ = crossings(t, clk, half)
    fig = {}

    # sampling instants: smp opens at the end of each of its active intervals
    ds, lag, reclose = [], [], []
    for bank in "ab":
        smp = switch["smp" + bank]
        trk = switch["trk" + bank]
        for start, end, whole in smp:
            if end >= t1:
                continue
            before = edges[edges < end]
            if len(before) == 0:
                continue
            ds.append(end - before[-1])
            opens = trk[(trk[:, 1] > end) & (trk[:, 1] < t1), 1]
            closes = smp[smp[:, 0] > end, 0]
            if len(opens) and len(closes):
                lag.append(opens[0] - end)
                reclose.append(closes[0] - opens[0])
    if not ds:
        raise ValueError("no sampling instant in the record")
    fig["ds_min_ns"], fig["ds_max_ns"] = 1e9 * min(ds), 1e9 * max(ds)
    fig["trk_after_smp_ns"] = 1e9 * min(lag)
    fig["tn_smp_trk_ns"] = 1e9 * min(reclose)

    # closed windows of every phase, shortest complete one
    for name in ("trk", "out", "d2", "d1"):
        widths = [r[1] - r[0] for bank in "ab" for r in act[name + bank] if r[2] and r[1] < t1]
        fig[name + "_min_ns"] = 1e9 * min(widths)
    for name in ("p1", "p2"):
        fig[name + "_min_ns"] = 1e9 * min(r[1] - r[0] for r in act[name] if r[2] and r[1] < t1)

    # non-overlap
    gaps = [min_gap(switch[a], switch[b]) for a, b in PAIRS]
    fig["tn_pairs_ns"] = 1e9 * min(gaps)
    fig["tn_min_ns"] = min(fig["tn_pairs_ns"], fig["tn_smp_trk_ns"])
    return fig


def residue(t, d1, vco, vdd, t0, t1):
    """The int1 dump's residue: Co's differential voltage when d1 opens over the voltage it held
    when d1 closed, per dump. Returns the worst ratio over dumps holding at least half of the
    record's largest held value (smaller ones divide by a noisy figure) and the least-squares
    slope of residue against held value over every dump, both in percent."""
    rows = intervals(t, d1, vdd / 2, True, t0, t1)
    rows = rows[rows[:, 2] > 0]
    if len(rows) == 0:
        raise ValueError("no complete int1 dump in the record")
    held = np.interp(rows[:, 0], t, vco)
    left = np.interp(rows[:, 1], t, vco)
    big = np.abs(held) >= 0.5 * np.abs(held).max()
    worst = float(np.max(np.abs(left[big] / held[big])))
    slope = float(np.dot(held, left) / np.dot(held, held))
    return 100 * worst, 100 * slope
