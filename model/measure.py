"""Measurements of emejit's outputs, in numpy: SNDR, THD, SFDR, SJNR and noise integration.

Definitions follow the specification, section "How each row is checked":
- the record is one value per clock period, rectangular window, coherent tone in bin `sig`;
- in-band is every FFT bin from 1 (DC excluded) up to the band edge bin `band`;
- SJNR is the tone's bin power over the jitter error's power in the in-band bins.
"""
import numpy as np


def bin_powers(y):
    """Power of each FFT bin 0..N/2 of a real record (rectangular window), bins 1..N/2-1 one-sided."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    spec = np.fft.rfft(y) / n
    p = np.abs(spec) ** 2
    p[1:(n + 1) // 2] *= 2.0          # one-sided: fold the negative frequencies in
    return p


def sndr_db(y, sig, band):
    """In-band SNDR: power of bin `sig` over the sum of bins 1..band less `sig`."""
    p = bin_powers(y)
    rest = np.delete(p[1:band + 1], sig - 1).sum()
    return 10 * np.log10(p[sig] / rest)


def folded_bin(k, n):
    """Bin at which frequency bin k of an n-point record lands after folding into 0..n/2."""
    k = k % n
    return n - k if k > n // 2 else k


def thd_db(y, sig, harmonics=None):
    """Full-band THD: the harmonics 2.. of bin `sig`, each folded into the Nyquist band, over the tone.
    Harmonics that fold onto DC or onto the tone itself are left out (they are not separable)."""
    p = bin_powers(y)
    n = len(y)
    harmonics = harmonics or range(2, n // (2 * sig) * 2 + 2)
    total = 0.0
    for h in harmonics:
        b = folded_bin(h * sig, n)
        if b not in (0, sig):
            total += p[b]
    return 10 * np.log10(total / p[sig])


def sfdr_db(y, sig):
    """Full-band SFDR: the tone over the largest other bin from 1 to N/2."""
    p = bin_powers(y)
    others = np.delete(p[1:], sig - 1)
    return 10 * np.log10(p[sig] / others.max())


def sjnr_db(y_clean, y_jitter, sig, band=None):
    """SJNR: the tone's bin power of the jitter-free output over the power of the jitter error
    (output with jitter minus output without) in bins 1..band (default: the whole Nyquist band)."""
    err = np.asarray(y_jitter, float) - np.asarray(y_clean, float)
    p_sig = bin_powers(y_clean)[sig]
    p_err = bin_powers(err)
    band = len(err) // 2 if band is None else band
    return 10 * np.log10(p_sig / p_err[1:band + 1].sum())


def impulse_sjnr_db(fin, sigma_j):
    """Impulse sampler's SJNR of a sine with white jitter over the Nyquist band (reference paper's
    equation 1): 20*log10(1/(2*pi*fin*sigma_j))."""
    return 20 * np.log10(1.0 / (2 * np.pi * fin * sigma_j))


def integrate_psd(f, psd, f1, f2):
    """Integral of a power spectral density psd(f) (V^2/Hz) from f1 to f2, trapezoidal on the
    given points, with the band edges interpolated in log-frequency."""
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    inside = (f > f1) & (f < f2)
    lf = np.log(f)
    edge = np.interp(np.log([f1, f2]), lf, psd)
    ff = np.concatenate(([f1], f[inside], [f2]))
    pp = np.concatenate(([edge[0]], psd[inside], [edge[1]]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff)))


def rms_in_band(f, density, f1, f2):
    """RMS over f1..f2 of a noise density given in V/sqrt(Hz)."""
    return np.sqrt(integrate_psd(f, np.asarray(density, float) ** 2, f1, f2))
