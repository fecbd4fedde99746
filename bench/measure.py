"""Measurements of emejit's outputs, in numpy: SNDR, THD, SFDR, SJNR and noise integration.

Definitions follow the specification, section "How each row is checked":
- the record is one value per clock period, rectangular window, coherent tone in bin `sig`;
- in-band is every FFT bin from 1 (DC excluded) up to the band edge bin `band`;
- SJNR is the tone's bin power over the jitter error's power in the in-band bins.
"""
import numpy as np


def record(y, least=8):
    """A record as a 1-D float array; an empty, short or non-finite record is an error, never a figure."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) < least:
        raise ValueError(f"a record of at least {least} values is needed, got shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise ValueError("the record holds values that are not finite")
    return y


def tone_bin(sig, n):
    if not 0 < sig < n // 2:
        raise ValueError(f"bin {sig} is outside 1..{n // 2 - 1} of a {n}-point record")
    return sig


def bin_powers(y):
    """Power of each FFT bin 0..N/2 of a real record (rectangular window), bins 1..N/2-1 one-sided."""
    y = record(y)
    n = len(y)
    spec = np.fft.rfft(y) / n
    p = np.abs(spec) ** 2
    p[1:(n + 1) // 2] *= 2.0          # one-sided: fold the negative frequencies in
    return p


def sndr_db(y, sig, band):
    """In-band SNDR: power of the tone bins `sig` (one bin or several) over the sum of the other
    bins from 1 to band."""
    p = bin_powers(y)
    tones = [tone_bin(k, len(y)) for k in np.atleast_1d(sig)]
    if not max(tones) <= band < len(y) // 2:
        raise ValueError(f"band edge bin {band} must lie between the tones' bins {tones} and {len(y) // 2 - 1}")
    rest = np.delete(p[1:band + 1], [k - 1 for k in tones]).sum()
    return 10 * np.log10(p[tones].sum() / rest)


def folded_bin(k, n):
    """Bin at which frequency bin k of an n-point record lands after folding into 0..n/2."""
    k = k % n
    return n - k if k > n // 2 else k


def thd_db(y, sig, harmonics=None):
    """Full-band THD: the harmonics 2.. of bin `sig`, each folded into the Nyquist band, over the tone.
    Harmonics that fold onto DC or onto the tone itself are left out (they are not separable)."""
    p = bin_powers(y)
    n = len(y)
    tone_bin(sig, n)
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
    tone_bin(sig, len(y))
    others = np.delete(p[1:], sig - 1)
    return 10 * np.log10(p[sig] / others.max())


def worst_spur_dbc(y, tones, spurs):
    """The largest of the spur bins against the largest tone bin, in dBc."""
    p = bin_powers(y)
    for k in (*tones, *spurs):
        tone_bin(k, len(y))
    return 10 * np.log10(max(p[k] for k in spurs) / max(p[k] for k in tones))


def sjnr_db(y_clean, y_jitter, sig, band=None):
    """SJNR: the tone's bin power of the jitter-free output over the power of the jitter error
    (output with jitter minus output without) in bins 1..band (default: the whole Nyquist band)."""
    y_clean, y_jitter = record(y_clean), record(y_jitter)
    if len(y_clean) != len(y_jitter):
        raise ValueError("the records with and without jitter differ in length")
    err = y_jitter - y_clean
    tone_bin(sig, len(err))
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
    f, psd = record(f, 2), record(psd, 2)
    if len(f) != len(psd) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising, one for each density value")
    if not f[0] <= f1 < f2 <= f[-1]:
        raise ValueError(f"band {f1:g} to {f2:g} Hz is not inside the data's {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f1) & (f < f2)
    lf = np.log(f)
    edge = np.interp(np.log([f1, f2]), lf, psd)
    ff = np.concatenate(([f1], f[inside], [f2]))
    pp = np.concatenate(([edge[0]], psd[inside], [edge[1]]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff)))


def rms_in_band(f, density, f1, f2):
    """RMS over f1..f2 of a noise density given in V/sqrt(Hz)."""
    return np.sqrt(integrate_psd(f, np.asarray(density, float) ** 2, f1, f2))
