"""Ideal event-driven model of emejit's loop, for referring sampled errors to the input.

Two integrators in continuous time, v1' = vin/(R1*C1) and v2' = v1/(R2*C2), with ideal OTAs;
in each period T the sample y = v2(Ds) is taken on Co and Cf; Cf's charge is dumped into int2
(centroid at t_d2 after the rising edge), Co shares its charge with the reset load CL (the output)
and is dumped into int1 one period later (centroid at T + t_d1). The feedback subtracts:
    v2 -= Cf * (y + e_cf) / C2 + q2 / C2                 (Cf dump)
    out = Co * (y + e_co) / (Co + CL) + e_out             (held output)
    v1 -= Co * (out - e_out) / C1 + q1 / C1               (Co dump, next period)
where e_co, e_cf are errors of the voltages sampled on Co and Cf, e_out an error on the output
only, and q1, q2 error charges in the dumps. The loop is linear, so each error's effect on the
output is an impulse response; its in-band power referred to the input divides by the signal
transfer S(f) from vin to the held output.
"""
from dataclasses import dataclass
from functools import cached_property

import numpy as np

from measure import integrate_psd

POINTS = ("e_co", "e_cf", "e_out", "q1", "q2")


@dataclass
class Loop:
    T: float = 50e-9
    R1: float = 14.06e3
    C1: float = 8.89e-12
    R2: float = 10e3
    C2: float = 2e-12
    Co: float = 4e-12
    Cf: float = 4e-12
    CL: float = 0.5e-12
    Ds: float = 10e-9
    t_d1: float = 5e-9       # centroid of the int1 dump after the rising edge of the next period
    t_d2: float = 13e-9      # centroid of the int2 dump after the rising edge
    steps: int = 200         # integration steps per period

    def _run(self, periods, vin_integral, inject=None):
        """Simulate `periods` periods; vin_integral(t1, t2) gives the integral of vin over [t1, t2]
        (array over a batch). inject maps a point name to its per-period values. Returns the held
        outputs, shape (periods, batch)."""
        T, n = self.T, self.steps
        dt = T / n
        i_s, i_d1, i_d2 = (int(round(x / dt)) for x in (self.Ds, self.t_d1, self.t_d2))
        batch = np.shape(vin_integral(0.0, dt))
        v1 = np.zeros(batch, complex)
        v2 = np.zeros(batch, complex)
        pending = np.zeros(batch, complex)   # Co's charge waiting for its int1 dump
        cf_charge = np.zeros(batch, complex)
        out = np.zeros((periods,) + batch, complex)
        inj = {p: np.zeros(periods) for p in POINTS}
        inj.update(inject or {})
        for k in range(periods):
            for s in range(n):
                t = k * T + s * dt
                if s == i_d1:
                    v1 -= pending / self.C1
                    pending = 0 * pending
                if s == i_s:
                    y = v2.copy()
                    held = self.Co * (y + inj["e_co"][k]) / (self.Co + self.CL)
                    out[k] = held + inj["e_out"][k]
                    pending = self.Co * held + inj["q1"][k]
                    cf_charge = self.Cf * (y + inj["e_cf"][k]) + inj["q2"][k]
                if s == i_d2:
                    v2 -= cf_charge / self.C2
                    cf_charge = 0 * cf_charge
                dv1 = vin_integral(t, t + dt) / (self.R1 * self.C1)
                v2 += (v1 + 0.5 * dv1) * dt / (self.R2 * self.C2)
                v1 += dv1
        return out

    def signal_transfer(self, f, periods=200, settle=150):
        """S(f): complex gain from a sine vin at f to the held output at the sampling instants."""
        f = np.atleast_1d(np.asarray(f, float))
        w = 2 * np.pi * f

        def integral(t1, t2):
            return (np.exp(1j * w * t2) - np.exp(1j * w * t1)) / (1j * w)

        out = self._run(periods, integral)
        k = np.arange(settle, periods)
        ts = k * self.T + self.Ds
        return np.mean(out[settle:] / np.exp(1j * np.outer(ts, w)), axis=0)

    @cached_property
    def impulse_responses(self):
        """Response of the held output over 400 periods to a unit error at each point in period 0."""
        periods = 400
        zero = lambda t1, t2: np.zeros(1)  # noqa: E731
        resp = {}
        for p in POINTS:
            pulse = np.zeros(periods)
            pulse[0] = 1.0
            resp[p] = self._run(periods, zero, {p: pulse})[:, 0].real
        return resp

    def inband_input_referred(self, gains, f1=0.1e6, f2=2e6, points=60):
        """In-band input-referred power, for an error of unit variance each period that enters
        at the points with the given gains ({point: gain}), white from period to period.
        Power = (2/fs) * integral over f1..f2 of |sum gain*H(f)|^2 / |S(f)|^2 df."""
        f = np.linspace(f1, f2, points)
        s = self.signal_transfer(f)
        resp = self.impulse_responses
        k = np.arange(len(next(iter(resp.values()))))
        z = np.exp(-2j * np.pi * np.outer(f, k) * self.T)
        h = sum(g * (z @ resp[p]) for p, g in gains.items())
        dens = np.abs(h) ** 2 / np.abs(s) ** 2 * 2 * self.T
        return integrate_psd(f, dens, f1, f2)
