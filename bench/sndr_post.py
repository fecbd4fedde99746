"""sndr bench post-processing: SNDR, THD, SFDR, power and swings from sndr.dat, and the timing of
the running loop from phases.dat.

128 samples of edges 36..163 (32 settling cycles after the integrators' release at edge 4);
power: mean over those 128 periods of the power drawn from vdd, plus the reference-current
source's (its own bench supply).

loop_a1, loop_a2: the charge that each dump brings onto its integrator's summing node, as the
step it puts on the integrator's output, over the design's step for the same held sample
(k1/k2 = 0.4 times v2 at the sampling instant for a1, once v2 for a2), fitted over the dumps."""
import os
import sys

import numpy as np

import loopcoef
import measure
import oxide
import samples
import timing

FIRST_EDGE, N, SIG, BAND = 36, 128, 7, 12


def mean_power(t, current, vdd, t0, t1):
    """Mean power that a supply at vdd delivers over [t0, t1], from its branch current (ngspice's
    i(V) is positive into the source's + node, so a supply that delivers shows it negative)."""
    w = (t >= t0) & (t <= t1)
    tw, iw = t[w], current[w]
    if len(tw) < 2:
        raise ValueError("no samples in the averaging window")
    return -vdd * np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])


def worst_banks(res_a, fit_a, res_b, fit_b):
    """The larger residue of the two banks, and the fit of larger magnitude."""
    return max(res_a, res_b), (fit_a if abs(fit_a) > abs(fit_b) else fit_b)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, vout, v1, v2, idd, iref = samples.load("sndr.dat")
    y = samples.held(t, vout, FIRST_EDGE, N)
    reads = samples.read_times(FIRST_EDGE, N)
    t0, t1 = reads[0] + samples.READ_BEFORE - samples.TPER, reads[-1] + samples.READ_BEFORE
    w = (t >= t0) & (t <= t1)
    p_vdd, p_ref = mean_power(t, idd, vdd, t0, t1), mean_power(t, iref, vdd, t0, t1)
    np.savetxt(samples.run_dir() / "sndr_samples.txt", y, header="held differential output (V), one a period")

    # timing of the phase lines inside the loop, over the recorded periods
    cols = samples.load("phases.dat")
    tp, clk, lines = cols[0], cols[1], dict(zip(timing.PHASES, cols[2:2 + len(timing.PHASES)]))
    vco_a, vco_b = cols[2 + len(timing.PHASES):]
    if len(vco_b) != len(tp):
        sys.exit("phases.dat does not hold every phase line and both Co voltages")
    fig = timing.windows(tp, lines, clk, vdd, t0, t1)
    residue, residue_fit = worst_banks(*timing.residue(tp, lines["d1a"], vco_a, vdd, t0, t1),
                                       *timing.residue(tp, lines["d1b"], vco_b, vdd, t0, t1))

    # loop coefficients and the next stage's reset, on the same time base as sndr.dat
    tl, vin, g1, g2 = samples.load("loop.dat")
    if len(tl) != len(t) or len(tp) != len(t) or np.any(tl != t):
        sys.exit("sndr.dat, phases.dat and loop.dat do not share one time base")
    a1, a2, cf_left = loopcoef.coefficients(t, lines, vdd, t0, t1, v1, v2, vin, g1, g2)
    edges = samples.TCLK0 + np.arange(FIRST_EDGE, FIRST_EDGE + N) * samples.TPER
    load_left = loopcoef.load_residue(t, vout, edges, samples.READ_BEFORE)

    # gate oxide over the whole run, power-up included, on the netlist that was simulated
    run = samples.run_dir()
    netlist = (run / "run.sp").read_text() + "\n" + (run / "cells.spice").read_text()
    devices = oxide.boosted_devices(oxide.flatten(*oxide.parse(netlist)))
    gate_oxide = oxide.largest(devices, oxide.read(run / "oxide.dat"))

    samples.report({
        "sndr_db": measure.sndr_db(y, SIG, BAND),
        "thd_db": measure.thd_db(y, SIG),
        "sfdr_db": measure.sfdr_db(y, SIG),
        "power_mw": (p_vdd + p_ref) * 1e3,
        "power_vdd_mw": p_vdd * 1e3,
        "power_iref_uw": p_ref * 1e6,
        "vout_pp_v": y.max() - y.min(),
        "v1_swing_vpp": v1[w].max() - v1[w].min(),
        "v2_swing_vpp": v2[w].max() - v2[w].min(),
        **fig,
        "d1_residue_pct": residue,
        "d1_residue_fit_pct": residue_fit,
        "loop_a1": a1,
        "loop_a2": a2,
        "d2_residue_fit_pct": 100 * cf_left,
        "load_residue_pct": load_left,
        "gate_oxide_max_v": gate_oxide,
        "points_per_period": np.count_nonzero(w) / N,
    })


if __name__ == "__main__":
    main()
