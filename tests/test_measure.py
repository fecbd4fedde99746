"""Tests of the measurement code against cases with known answers (specification, section 5)."""
import os
import subprocess

import numpy as np
import pytest

import measure

K_BOLTZMANN = 1.380649e-23


def jittered_sine(n, fs, fin, amp, sigma_j, seed):
    """An impulse sampler at the jittered instants n/fs + dt_n of a sine."""
    rng = np.random.default_rng(seed)
    t = np.arange(n) / fs
    dt = rng.normal(0.0, sigma_j, n)
    return amp * np.sin(2 * np.pi * fin * t), amp * np.sin(2 * np.pi * fin * (t + dt))


# The specification's model tone: bin 389 of 4096 at 20 MS/s, -6 dBFS (0.25 V), 100 ps.
SJNR_TOLERANCE_DB = 0.3   # stated tolerance: about 3 standard errors of a 4096-sample power estimate


@pytest.mark.parametrize("sigma_j,seed", [(100e-12, 1), (30e-12, 2), (300e-12, 3)])
def test_impulse_sampler_sjnr_matches_equation(sigma_j, seed):
    fs, n, k = 20e6, 4096, 389
    fin = k * fs / n
    clean, jit = jittered_sine(n, fs, fin, 0.25, sigma_j, seed)
    got = measure.sjnr_db(clean, jit, k)
    want = measure.impulse_sjnr_db(fin, sigma_j)
    assert abs(got - want) < SJNR_TOLERANCE_DB, (got, want)


def test_sjnr_is_unchanged_by_output_scale():
    fs, n, k = 20e6, 4096, 389
    clean, jit = jittered_sine(n, fs, k * fs / n, 0.25, 100e-12, 4)
    assert measure.sjnr_db(clean, jit, k, 410) == pytest.approx(measure.sjnr_db(0.3 * clean, 0.3 * jit, k, 410))


def test_sndr_of_tone_with_known_noise():
    n, k, band = 128, 7, 12
    rng = np.random.default_rng(5)
    y = 0.25 * np.sin(2 * np.pi * k * np.arange(n) / n)
    noise = rng.normal(0.0, 1e-3, n)
    # expected: signal power over the noise in bins 1..12 less bin 7
    p = measure.bin_powers(noise)
    want = 10 * np.log10((0.25 ** 2 / 2) / (p[1:band + 1].sum() - p[k]))
    assert measure.sndr_db(y + noise, k, band) == pytest.approx(want, abs=0.05)


def test_thd_and_sfdr_find_a_folded_third_harmonic():
    n, k = 128, 7
    t = np.arange(n) / n
    y = np.sin(2 * np.pi * k * t) + 1e-2 * np.sin(2 * np.pi * 3 * k * t)
    assert measure.thd_db(y, k) == pytest.approx(-40.0, abs=0.01)
    assert measure.sfdr_db(y, k) == pytest.approx(40.0, abs=0.01)
    # bin 21 is out of the 2 MHz band (bin 12): the in-band SNDR cannot see it, as review R3 says
    assert measure.sndr_db(y + 1e-9 * np.random.default_rng(6).normal(size=n), k, 12) > 100


def test_integrate_psd_of_flat_density():
    f = np.logspace(3, 8, 200)
    assert measure.integrate_psd(f, np.full_like(f, 4e-18), 1e5, 2e6) == pytest.approx(4e-18 * 1.9e6, rel=1e-9)


def test_noise_integration_of_a_resistor_gives_4ktr(tmp_path):
    """ngspice .noise of a 10 kOhm resistor at 27 C, integrated over 0.1 to 2 MHz, equals 4kTR*df."""
    deck = tmp_path / "r.sp"
    deck.write_text(
        "resistor noise\n"
        "V1 in 0 dc 0 ac 1\nR1 in out 10k\nC1 out 0 1e-18\n.temp 27\n"
        ".control\nnoise v(out) V1 dec 50 1e4 1e8\nsetplot noise1\n"
        f"wrdata {tmp_path / 'onoise.txt'} onoise_spectrum\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path,
                   env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    data = np.loadtxt(tmp_path / "onoise.txt")
    got = measure.rms_in_band(data[:, 0], data[:, 1], 1e5, 2e6) ** 2
    want = 4 * K_BOLTZMANN * 300.15 * 10e3 * 1.9e6
    assert got == pytest.approx(want, rel=1e-3)


# The loop model that refers sampled noise to the input (model/loop.py): two cases with known answers.
import loop


def test_output_error_is_referred_by_the_held_gain():
    """An error on the held output alone is not shaped: its in-band input-referred power is its
    share of the Nyquist band (1.9 of 10 MHz) over the squared signal gain, within 5 %."""
    lp = loop.Loop(steps=50)
    f = np.linspace(0.1e6, 2e6, 60)
    s2 = np.abs(lp.signal_transfer(f)) ** 2
    want = measure.integrate_psd(f, 2 * lp.T / s2, f[0], f[-1])
    assert lp.inband_input_referred({"e_out": 1.0}) == pytest.approx(want, rel=0.05)
    assert want == pytest.approx(0.19 / (lp.Co / (lp.Co + lp.CL)) ** 2, rel=0.15)


def test_int1_charge_error_equals_an_input_error():
    """A charge q in the int1 dump stands for an input of q*R1/T over one period (the loop makes
    the dumped charge follow the input charge in band): unshaped, within 10 %."""
    lp = loop.Loop(steps=50)
    q = 1e-15
    got = lp.inband_input_referred({"q1": q})
    want = (q * lp.R1 / lp.T) ** 2 * 0.19
    assert got == pytest.approx(want, rel=0.10)


# Missing and garbled inputs must fail, never give a figure.
@pytest.mark.parametrize("bad", [[], [1.0, 2.0], np.full(128, np.nan), np.ones((2, 64))])
def test_sndr_refuses_a_missing_or_garbled_record(bad):
    with pytest.raises(ValueError):
        measure.sndr_db(bad, 7, 12)


def test_tone_and_band_bins_outside_the_record_fail():
    y = np.sin(2 * np.pi * 7 * np.arange(128) / 128)
    for sig, band in [(0, 12), (64, 12), (7, 5), (7, 64)]:
        with pytest.raises(ValueError):
            measure.sndr_db(y, sig, band)


def test_sjnr_refuses_records_of_unequal_length():
    with pytest.raises(ValueError):
        measure.sjnr_db(np.ones(64), np.ones(63), 5)


@pytest.mark.parametrize("f,psd", [([1e3, 1e3, 1e8], [1, 1, 1]), ([1e3, 1e8], [1, np.nan]),
                                   ([1e3, 1e4, 1e8], [1, 1])])
def test_integrate_psd_refuses_garbled_data(f, psd):
    with pytest.raises(ValueError):
        measure.integrate_psd(f, psd, 1e5, 2e6)


def test_integrate_psd_refuses_a_band_outside_the_data():
    f = np.logspace(5.5, 8, 50)
    with pytest.raises(ValueError):
        measure.integrate_psd(f, np.ones_like(f), 1e5, 2e6)


# Worst-picking figures: unequal values in both orders.
@pytest.mark.parametrize("first,second", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_sfdr_picks_the_larger_spur_in_either_order(first, second):
    n, k = 128, 7
    t = np.arange(n) / n
    y = np.sin(2 * np.pi * k * t) + first * np.sin(2 * np.pi * 3 * t) + second * np.sin(2 * np.pi * 40 * t)
    assert measure.sfdr_db(y, k) == pytest.approx(-20 * np.log10(max(first, second)), abs=0.01)


def test_two_tone_sndr_counts_both_tones_and_the_third_order_products():
    n, band = 128, 12
    t = np.arange(n) / n
    tones = 0.125 * (np.sin(2 * np.pi * 5 * t) + np.sin(2 * np.pi * 7 * t))
    im3 = 1.25e-4 * (np.sin(2 * np.pi * 3 * t) + np.sin(2 * np.pi * 9 * t))
    # two tones of equal power over two products each 60 dB below one tone: 60 dB
    assert measure.sndr_db(tones + im3, [5, 7], band) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("low,high", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_worst_product_is_the_larger_in_either_order(low, high):
    n = 128
    t = np.arange(n) / n
    y = sum(np.sin(2 * np.pi * k * t) for k in (5, 7)) + low * np.sin(2 * np.pi * 3 * t) + high * np.sin(2 * np.pi * 9 * t)
    assert measure.worst_spur_dbc(y, (5, 7), (3, 9)) == pytest.approx(-60.0, abs=0.01)
