"""The loop coefficients a1 and a2 as the running loop realises them, and what the next stage's
reset leaves on the load (design review G5 and G3)."""
import numpy as np

import timing

# The design's C1 = Co^2/(Co+CL) * k2/(a1*k1) makes each int1 dump step v1 by a1*k1/k2 times the
# held v2, and Cf = a2*C2 makes each int2 dump step v2 by a2 times it.
K1_OVER_K2 = 0.4

# Ends of the integration intervals around a dump: just before its switch closes, and after the
# OTA has taken its summing node back (int1's loop settles in about 1.2 ns, int2's dump is
# already settled in its 38 ns window).
BEFORE = 0.2e-9
SETTLE_D1 = 5e-9
SETTLE_D2 = 2e-9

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


def fit(t, v, u, windows, held, ratio):
    """Least-squares step of an integrator per held sample.

    v is the integrator's differential output, u what drives its resistors (input less summing
    node, so that u/(R*C) is the resistors' share of dv/dt), windows the (before, after) times
    around each dump in time order and held the held v2 that each dump carries. Over each dump
    window v moves by g*integral(u) - (coef*ratio*held + offset), and between dumps by
    g*integral(u) alone; the three unknowns are fitted together and coef is returned."""
    t, v, u, held = (np.asarray(x, dtype=float) for x in (t, v, u, held))
    windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    if not (len(t) == len(v) == len(u)) or len(held) != len(windows):
        raise ValueError("the waveforms or the held values do not match in length")
    if len(windows) < 3:
        raise ValueError("fewer than three dumps to fit")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(u)) and np.all(np.isfinite(held))):
        raise ValueError("a waveform or a held value is not a number")
    before, after = windows[:, 0], windows[:, 1]
    if np.any(after <= before) or np.any(before[1:] < after[:-1]):
        raise ValueError("the dump windows overlap or are out of order")
    if before[0] < t[0] or after[-1] > t[-1]:
        raise ValueError("a dump window lies outside the waveform")

    area = np.concatenate(([0.0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))))
    at = lambda x, times: np.interp(times, t, x)  # noqa: E731

    # dump rows: [integral, -ratio*held, -1]; rows between dumps: [integral, 0, 0]
    dump_rows = np.column_stack([at(area, after) - at(area, before), -ratio * held,
                                 -np.ones(len(held))])
    gap_rows = np.column_stack([at(area, before[1:]) - at(area, after[:-1]),
                                np.zeros((len(held) - 1, 2))])
    a = np.vstack([dump_rows, gap_rows])
    b = np.concatenate([at(v, after) - at(v, before), at(v, before[1:]) - at(v, after[:-1])])
    if np.linalg.matrix_rank(a) < 3:
        raise ValueError("the held values do not vary enough to fit a coefficient")
    solution = np.linalg.lstsq(a, b, rcond=None)[0]
    return float(solution[1])


def coefficients(t, lines, vdd, t0, t1, v1, v2, vin, g1, g2):
    """a1 and a2 of the running loop over [t0, t1], from one transient's phase lines and the
    differential v1, v2, input and summing nodes g1 and g2 (all on the time base t)."""
    d1 = dumps(t, lines, vdd, t0, t1, "d1", SETTLE_D1)
    windows = np.column_stack([d1[:, 0] - BEFORE, d1[:, 1] + SETTLE_D1])
    a1 = fit(t, v1, vin - g1, windows, np.interp(d1[:, 2], t, v2), K1_OVER_K2)

    # d2 closes right after its sample, while the track gates still kick v2, so its interval
    # starts before the sample
    d2 = dumps(t, lines, vdd, t0, t1, "d2", SETTLE_D2)
    windows = np.column_stack([d2[:, 2] - BEFORE, d2[:, 1] + SETTLE_D2])
    a2 = fit(t, v2, v1 - g2, windows, np.interp(d2[:, 2], t, v2), 1.0)
    return a1, a2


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
