"""offset bench post-processing: gain and input-referred offset from offset.dat."""
import samples

VSTEP = 50e-3


def main():
    t, vout = samples.load("offset.dat")
    zero = samples.held(t, vout, 36, 64).mean()
    step = samples.held(t, vout, 108, 16).mean()
    gain = (step - zero) / VSTEP
    samples.report({"offset_mv": 1e3 * zero / gain, "gain": gain, "vout_zero_mv": 1e3 * zero})


if __name__ == "__main__":
    main()
