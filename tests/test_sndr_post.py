"""Known answers for the sndr bench's power and its worst picks over the two banks."""
import numpy as np
import pytest

import sndr_post


def test_power_of_a_supply_that_delivers_is_positive():
    t = np.linspace(0, 100e-9, 1001)
    # 1 mA out of a 1.2 V supply (ngspice reads it as -1 mA), with a 2 mA pulse outside the window
    current = np.where(t < 20e-9, -3e-3, -1e-3)
    assert sndr_post.mean_power(t, current, 1.2, 20e-9, 100e-9) == pytest.approx(1.2e-3)
    assert sndr_post.mean_power(t, -current, 1.2, 20e-9, 100e-9) < 0
    assert sndr_post.mean_power(t, current, 2.4, 20e-9, 100e-9) == pytest.approx(2.4e-3)


def test_power_window_without_samples_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        sndr_post.mean_power(t, -np.ones_like(t), 1.2, 20e-9, 30e-9)


@pytest.mark.parametrize("a, b", [((1.2, -0.5), (2.1, 0.3)), ((2.1, 0.3), (1.2, -0.5))])
def test_larger_residue_of_either_bank(a, b):
    assert sndr_post.worst_banks(*a, *b) == (2.1, -0.5)
