"""The loop coefficients a1 and a2 as the running loop realises them, and what the next stage's
reset leaves on the load (design review G5 and G3)."""
import numpy as np

import timing

# The design's C1 = Co^2/(Co+CL) * k2/(a1*k1) makes each int1 dump step v1 by a1*k1/k2 times the
# held v2, and Cf = a2*C2 makes each int2 dump step v2 by a2 times it.
K1_OVER_K2 = 0.4

# Ends of the integration intervals: just before a switch moves, and after an OTA has taken its
# summing node back (int1's loop settles in about 1.2 ns). A dump has moved its charge 4 ns after
# d1 closes (0.75 ns at ss) and 25 ns after its sample for d2 (4.4 ns at ss).
BEFORE = 0.2e-9
SETTLE = 5e-9
QUIET_D1 = 4e-9
QUIET_D2 = 25e-9

# The next stage's reset gates are off 6.05 ns after each rising clock edge (bench/fixture.spice).
# We read the load 0.45 ns later so that their turn-off charge is counted, long before the next
# out gate closes (Ds after the edge).
RESET_END = 6.5e-9


def switch_on(t, lines, name, vdd, t0, t1):
    """Intervals in which a transmission gate conducts (its phase or its complement active)."""
    half = vdd / 2
    return timing.union(timing.intervals(t, lines[name], half, True, t0, t1),
                        timing.intervals(t, lines[name + "b"], half, False, t0, t1))


def dumps(t, lines, vdd, t0, t1, dump, settle):
    """The complete dumps of both banks in [t0, t1], as (start, end, sample) rows in time order,
    where sample is the sampling instant (smp opens) of the sample that the dump carries."""
    rows = []
    for bank in "ab":
        samples = switch_on(t, lines, "smp" + bank, vdd, t[0], t[-1])[:, 1]
        for start, end, whole in switch_on(t, lines, dump + bank, vdd, t0, t1):
            earlier = samples[samples < start]
            if not whole or len(earlier) == 0 or end + settle > t1:
                continue
            rows.append((start, end, earlier[-1]))
    if not rows:
        raise ValueError(f"no complete {dump} dump in the record")
    return np.array(sorted(rows))


def fit(t, v, u, g, rows, held, ratio):
    """Least-squares step of an integrator per held sample.

    v is the integrator's differential output, u what drives its resistors (input less summing
    node g, so that u/(R*C) is the resistors' share of dv/dt). Each row of rows is an interval
    (start, end, start_on, end_on), where start_on and end_on say whether the dumping capacitor
    hangs on the summing node at that end; held is the held v2 that the interval's dump carries,
    or NaN for an interval without a dump. Over an interval, v moves by
        g*integral(u) - (coef*ratio*held + offset) - (1 + p)*g(end) + (1 + p)*g(start),
    where p is the summing node's capacitance over C (one p for each state of the dumping
    capacitor). Returns coef, and p with the capacitor on the node over p without it."""
    t, v, u, g, held = (np.asarray(x, dtype=float) for x in (t, v, u, g, held))
    rows = np.asarray(rows, dtype=float).reshape(-1, 4)
    if not (len(t) == len(v) == len(u) == len(g)) or len(held) != len(rows):
        raise ValueError("the waveforms or the held values do not match in length")
    dump = np.isfinite(held)
    if np.count_nonzero(dump) < 3:
        raise ValueError("fewer than three dumps to fit")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(u)) and np.all(np.isfinite(g))):
        raise ValueError("a waveform is not a number")
    start, end = rows[:, 0], rows[:, 1]
    if np.any(end <= start) or start.min() < t[0] or end.max() > t[-1]:
        raise ValueError("an interval is empty or lies outside the waveform")

    area = np.concatenate(([0.0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))))
    at = lambda x, times: np.interp(times, t, x)  # noqa: E731
    columns = [at(area, end) - at(area, start), np.where(dump, -ratio * np.nan_to_num(held), 0),
               -dump.astype(float)]
    for on in (0, 1):
        columns.append(at(g, start) * (rows[:, 2] == on) - at(g, end) * (rows[:, 3] == on))
    a = np.column_stack(columns)
    used = np.any(a != 0, axis=0)
    if np.linalg.matrix_rank(a[:, used]) < np.count_nonzero(used):
        raise ValueError("the intervals do not tell the coefficient from the integration")
    solution = np.zeros(a.shape[1])
    solution[used] = np.linalg.lstsq(a[:, used], at(v, end) - at(v, start), rcond=None)[0]
    return float(solution[1]), float((solution[4] - 1) / (solution[3] - 1)) if used[4] else np.nan


def coefficients(t, lines, vdd, t0, t1, v1, v2, vin, g1, g2):
    """a1 and a2 of the running loop over [t0, t1], from one transient's phase lines and the
    differential v1, v2, input and summing nodes g1 and g2 (all on the time base t).

    Each dump's interval ends just before its switch opens, so the step counts the charge that
    the capacitor brings onto the summing node; what it carries away again when the switch opens
    (its share of the OTA's input error, d1_residue for Co) is left out. The last part of each
    dump window, once the charge has moved, and the intervals between dumps pin the
    integration. Returns a1, a2 and the share of the held v2 that Cf carries away (fitted)."""
    figures = []
    for dump, v, u, g, ratio, quiet in (("d1", v1, vin - g1, g1, K1_OVER_K2, QUIET_D1),
                                        ("d2", v2, v1 - g2, g2, 1.0, QUIET_D2)):
        rows = dumps(t, lines, vdd, t0, t1, dump, SETTLE)
        n = len(rows)
        before, after, held = rows[:, 0] - BEFORE, rows[:, 1] - BEFORE, rows[:, 2] - BEFORE
        # d2 closes right after its sample, while the track gates still kick v2
        start = held if dump == "d2" else before
        if np.any(start + quiet >= after):
            raise ValueError(f"a {dump} window is too short for its quiet part")
        on, off = np.ones(n), np.zeros(n)
        intervals = np.vstack([np.column_stack([start, after, off, on]),
                               np.column_stack([start + quiet, after, on, on]),
                               np.column_stack([rows[:-1, 1] + SETTLE, start[1:], off[1:], off[1:]])])
        h = np.interp(rows[:, 2], t, v2)
        coef, _ = fit(t, v, u, g, intervals, np.concatenate([h, np.full(2 * n - 1, np.nan)]), ratio)
        figures.append(coef)
    left = np.interp(after, t, g2)
    return figures[0], figures[1], float(np.dot(left, h) / np.dot(h, h))


def load_residue(t, vout, edges, read_before):
    """Worst share of the held output that the next stage's reset leaves on the load, in percent:
    vout at the end of the reset window after each edge over the value read just before it, for
    the periods holding at least half of the record's largest value (smaller ones divide by a
    noisy figure)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0 or edges[0] - read_before < t[0] or edges[-1] + RESET_END > t[-1]:
        raise ValueError("the reset windows are not all inside the transient")
    held = np.interp(edges - read_before, t, vout)
    left = np.interp(edges + RESET_END, t, vout)
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(left))) or not np.any(held):
        raise ValueError("the held output is missing or not a number")
    big = np.abs(held) >= 0.5 * np.abs(held).max()
    return 100 * float(np.max(np.abs(left[big] / held[big])))
