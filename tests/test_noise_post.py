"""Tests of the noise bench's sampled terms (bench/noise_post.py) with known answers."""
import numpy as np
import pytest

import loop
import noise_post

KT = 1.380649e-23 * 300.0
CO, CF, CL = 4e-12, 4e-12, 0.5e-12


def terms():
    return noise_post.sampled_terms(KT, CO, CF, CL, {"d1": 1.0, "d2": 2.0, "out": 3.0})


def test_kt_over_c_variances_of_both_sides():
    t = terms()
    assert t["reset"][0] == pytest.approx(1.65678e-8, rel=1e-4)      # 2 kT / 0.5 pF, in V^2
    assert t["co_cf"][0] == pytest.approx(1.65678e-32, rel=1e-4)     # 2 kT x 2 pF, in C^2
    assert t["common"][0] == pytest.approx(1.03549e-9, rel=1e-4)     # 2 kT / 8 pF, in V^2
    assert [t[k][0] for k in ("d1", "d2", "out")] == [1.0, 2.0, 3.0]


def test_charge_between_co_and_cf_has_opposite_signs():
    gains = terms()["co_cf"][1]
    assert gains["e_co"] == pytest.approx(1 / CO)
    assert gains["e_cf"] == pytest.approx(-1 / CF)
    common = terms()["common"][1]
    assert common["e_co"] == common["e_cf"] > 0


def test_reset_noise_rides_on_the_held_charge():
    # the load's reset error v on CL: the held output moves by CL/(Co+CL) v and Co then dumps
    # Co CL/(Co+CL) v more charge into int1, which is the same as an error CL/Co v on Co's sample
    lp = loop.Loop(Co=CO, Cf=CF, CL=CL, steps=50)
    as_sample = lp.inband_input_referred(terms()["reset"][1])
    share = CL / (CO + CL)
    as_charge = lp.inband_input_referred({"e_out": share, "q1": CO * share})
    assert as_sample == pytest.approx(as_charge, rel=1e-6)
    assert as_sample > 0


def test_total_is_the_quadrature_sum_without_the_common_term():
    assert noise_post.total_noise({"ct": 3.0, "d1": 4.0, "out": 12.0, "common": 100.0}) == pytest.approx(13.0)
    assert np.isfinite(noise_post.total_noise({"common": 5.0, "ct": 0.0}))


@pytest.mark.parametrize("worst", ["dev_vcmfb1_mv", "dev_vcmfb2_mv", "dev_ocm1_mv", "dev_ocm2_mv"])
def test_op_deviation_is_the_largest_wherever_it_is(worst):
    fig = {"dev_vcmfb1_mv": 0.1, "dev_vcmfb2_mv": 0.2, "dev_ocm1_mv": 0.3, "dev_ocm2_mv": 0.4}
    fig[worst] = 7.5
    assert noise_post.op_deviation(fig) == 7.5


def test_op_deviation_needs_every_node():
    with pytest.raises(KeyError):
        noise_post.op_deviation({"dev_vcmfb1_mv": 0.1, "dev_ocm1_mv": 0.3})
