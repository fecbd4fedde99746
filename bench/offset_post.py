"""offset bench post-processing: gain, input-referred offset and settling from offset.dat."""
import sys

import numpy as np

import samples

VSTEP = 50e-3
ZERO = (8, 4)    # first edge and count of the samples averaged at zero input
STEP = (17, 4)    # and at the 50 mV step


def drift(y):
    """Change of the held output across an averaging window: the mean of its second half less
    that of its first. Each half holds an even number of samples, so the two banks weigh the
    same in both halves and their difference cancels."""
    half = len(y) // 2
    if half % 2 or len(y) != 2 * half:
        sys.exit("an averaging window must hold a multiple of four samples")
    return y[half:].mean() - y[:half].mean()


def figures(zero, step):
    """Gain, input-referred offset and the larger drift of the two windows, from the held samples
    at zero input and at the VSTEP input."""
    gain = (step.mean() - zero.mean()) / VSTEP
    return {
        "offset_mv": 1e3 * zero.mean() / gain,
        "gain": gain,
        "vout_zero_mv": 1e3 * zero.mean(),
        "offset_drift_mv": 1e3 * max(abs(drift(zero)), abs(drift(step))) / abs(gain),
    }


def main():
    t, vout = samples.load("offset.dat")
    zero = samples.held(t, vout, *ZERO)
    step = samples.held(t, vout, *STEP)
    samples.report({
        **figures(zero, step),
        "points_per_period": np.count_nonzero(t > t[-1] - 20 * samples.TPER) / 20,
    })


if __name__ == "__main__":
    main()
