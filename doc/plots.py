"""Generator of the PNG plots in doc/ (make plots), from the run folders of signoff sim.

  switch-ron.png     Ron against signal of each switch use at tt and ss (bench switches, ron.txt)
  sndr-spectrum.png  spectrum of the 128 held samples of the sndr bench at tt (sndr_samples.txt)
  sjnr-osr.png       in-band SJNR against OSR, plain sampler and emejit (make sjnr, sjnr_osr.txt)

Usage: python3 doc/plots.py RUNS_ROOT            (a folder of signoff runs)
       python3 doc/plots.py sjnr RUN_FOLDER PNG   (the sjnr bench's run folder)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure

USES = ("trk", "smp", "out", "d1", "d2", "reset", "cmfb")   # columns of ron.txt after the signal


def switch_ron(root, out):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, style in (("tt", "-"), ("ss", "--")):
        path = next(Path(root).glob(f"**/spec/switches/{corner}/ron.txt"), None)
        if path is None:
            sys.exit(f"plots: no switches run at {corner} under {root}")
        data = np.loadtxt(path)
        for i, use in enumerate(USES):
            if use in ("reset", "smp"):
                continue            # reset is the out gate's size; smp sits at vss only
            ax.semilogy(data[:, 0], data[:, i + 1], style, color=f"C{i}", label=f"{use} {corner}")
    ax.set_xlabel("signal (V)")
    ax.set_ylabel("Ron (ohm)")
    ax.set_title("switches: Ron against signal (solid tt, dashed ss)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def held_spectrum(y, out, title):
    """Spectrum of held samples, one a period at 20 MS/s, in dB below its largest bin."""
    p = measure.bin_powers(y)
    f = np.arange(len(p)) * 20e6 / len(y) / 1e6
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(f[1:], 10 * np.log10(p[1:] / p.max()), ".-")
    ax.axvline(2.0, color="k", lw=0.8, ls="--")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def sndr_spectrum(root, out):
    path = next(Path(root).glob("**/spec/sndr/tt/sndr_samples.txt"), None)
    if path is None:
        sys.exit(f"plots: no sndr run at tt under {root}")
    y = np.loadtxt(path)
    held_spectrum(y, out, f"held output, 1.094 MHz at -6 dBFS, tt: in-band SNDR {measure.sndr_db(y, 7, 12):.1f} dB")


def sjnr_osr(root, out):
    path = next(Path(root).glob("**/sjnr_osr.txt"), None)
    if path is None:
        sys.exit(f"plots: no sjnr_osr.txt under {root}")
    osr, _, ours, plain = np.loadtxt(path, ndmin=2).T
    jitter = path.read_text().split("\n", 1)[0].split()[2]
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(osr, plain, "o-", label="plain sampler")
    ax.plot(osr, ours, "s-", label="emejit (model, every edge jittered)")
    ax.set_xlabel("oversampling ratio")
    ax.set_ylabel("in-band SJNR (dB)")
    ax.set_title(f"{float(jitter) * 1e12:g} ps rms on every edge, tone near 95 % of the band edge, "
                 "-6 dBFS, model at tt", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "sjnr":
        sjnr_osr(sys.argv[2], sys.argv[3])
        sys.exit(0)
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    docs = Path(__file__).resolve().parent
    switch_ron(root, docs / "switch-ron.png")
    sndr_spectrum(root, docs / "sndr-spectrum.png")
