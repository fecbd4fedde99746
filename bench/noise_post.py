"""noise bench post-processing: the input-referred noise from 0.1 to 2 MHz, term by term.

Continuous part: the track-phase .noise run's input-referred density, integrated over the band.
Sampled parts (each white from period to period, referred to the input by the loop's transfer for
its injection point, bench/loop.py, with the capacitances printed by the run):
  d1      the noise voltage left across Co when its dump into int1 ends (switches, OTA1 wideband
          noise folded in: the .noise output across Co integrated from 0.1 MHz up)       -> q1
  d2      the same on Cf at the end of its dump into int2                                -> q2
  out     the output gate's noise on the load, and its opposite charge left on Co         -> out, q1
  reset   the next stage's reset noise kT/CL carried on the held charge                  -> e_co
  co_cf   the charge moved between Co and Cf by their top gates after the bottom plate
          opens, variance kT*Co*Cf/(Co+Cf) per side (first-order shaped)                 -> e_co, e_cf
  common  the bottom-plate switch's kT/(Co+Cf), common to the output and both feedback
          paths: shaped to second order, printed and left out of the sum
"""
import os
import re

import numpy as np

import loop
import measure
import samples

K = 1.380649e-23
F1, F2 = 0.1e6, 2e6


def printed(log):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}


def variance(name):
    """Variance of a frozen-phase noise voltage from F1 up: the part of it that the sampling folds
    into the band. Below F1 a sample-to-sample correlated component stays below the band, and the
    frozen bench, whose integrators have no feedback at low frequency, overstates it there."""
    f, v = samples.load(name)
    return measure.integrate_psd(f, v ** 2, F1, f[-1])


def sampled_terms(kt, co, cf, cl, variances):
    """Each sampled term as (differential variance, {injection point: gain}) for bench/loop.py.
    The d1, d2 and out variances are the frozen runs'; the others are kT/C of both sides."""
    return {
        "d1": (variances["d1"], {"q1": co}),
        "d2": (variances["d2"], {"q2": cf}),
        "out": (variances["out"], {"e_out": 1.0, "q1": -cl}),
        "reset": (2 * kt / cl, {"e_co": cl / co}),
        "co_cf": (2 * kt * co * cf / (co + cf), {"e_co": 1 / co, "e_cf": -1 / cf}),
        "common": (2 * kt / (co + cf), {"e_co": 1.0, "e_cf": 1.0}),
    }


def op_deviation(fig):
    """The largest of the frozen .op's deviations from the settled transient (vcmfb and output
    common mode of both integrators), in mV."""
    names = ("dev_vcmfb1_mv", "dev_vcmfb2_mv", "dev_ocm1_mv", "dev_ocm2_mv")
    missing = [n for n in names if n not in fig]
    if missing:
        raise KeyError(f"the run printed no {', '.join(missing)}")
    return max(fig[n] for n in names)


def total_noise(terms):
    """Quadrature sum of the terms, less the common sampling term, which the loop shapes to
    second order because the output and both feedback paths share it."""
    return np.sqrt(sum(v ** 2 for k, v in terms.items() if k != "common"))


def main():
    run = samples.run_dir()
    fig = printed((run / "run.log").read_text())
    kt = K * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    co, cf, cl = (fig[k] * 1e-12 for k in ("cap_o_pf", "cap_f_pf", "cap_l_pf"))
    c1, c2 = fig["cap_1_pf"] * 1e-12, fig["cap_2_pf"] * 1e-12
    r1, r2 = fig["res_1_kohm"] * 1e3, fig["res_2_kohm"] * 1e3
    lp = loop.Loop(R1=r1, C1=c1, R2=r2, C2=c2, Co=co, Cf=cf, CL=cl, steps=100)

    f, inoise = samples.load("noise_track.dat")
    terms = {"ct": measure.rms_in_band(f, inoise, F1, F2)}
    variances = {name: variance(f"noise_{name}.dat") for name in ("d1", "d2", "out")}
    for name, (var, gains) in sampled_terms(kt, co, cf, cl, variances).items():
        terms[name] = np.sqrt(var * lp.inband_input_referred(gains, F1, F2))
    total = total_noise(terms)

    # the lone rppd: its noise density against 4kTR
    fr, vr = samples.load("noise_rppd.dat")
    rppd_ratio = np.interp(1e6, fr, vr) ** 2 / (4 * kt * fig["res_1_kohm"] * 1e3)

    out = {"noise_uvrms": total * 1e6, "op_dev_mv": op_deviation(fig)}
    out.update({f"term_{k}_uvrms": v * 1e6 for k, v in terms.items()})
    out["rppd_noise_ratio"] = rppd_ratio
    samples.report(out)


if __name__ == "__main__":
    main()
