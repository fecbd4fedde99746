"""twotone bench post-processing: in-band SNDR of two tones and their third-order products."""

import numpy as np

import measure
import samples

FIRST_EDGE, N, TONES, PRODUCTS, BAND = 36, 128, (5, 7), (3, 9), 12


def main():
    t, vout = samples.load("twotone.dat")
    y = samples.held(t, vout, FIRST_EDGE, N)
    np.savetxt(samples.run_dir() / "twotone_samples.txt", y, header="held differential output (V), one a period")
    samples.report({
        "sndr2_db": measure.sndr_db(y, TONES, BAND),
        "im3_dbc": measure.worst_spur_dbc(y, TONES, PRODUCTS),
    })


if __name__ == "__main__":
    main()
