"""Shared by the benches' post scripts: reading a transient's held output (one value per period,
just before each rising clock edge) and printing figures with the run's time."""
import os
import sys
from pathlib import Path

import numpy as np

TPER = 50e-9
TCLK0 = 5e-9 + 50e-12      # 50 % point of the first rising edge (bench/fixture.spice)
READ_BEFORE = 0.2e-9       # read this long before the edge that ends the hold window


def run_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def load(name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    data = np.loadtxt(run_dir() / name, skiprows=1)
    return data.T


def read_times(first_edge, n):
    """Times at which the samples taken after edges first_edge..first_edge+n-1 are read."""
    return TCLK0 + np.arange(first_edge + 1, first_edge + n + 1) * TPER - READ_BEFORE


def held(t, vout, first_edge, n):
    """The n held samples taken after edges first_edge.., from a transient (t, vout)."""
    reads = read_times(first_edge, n)
    if t[-1] < reads[-1]:
        sys.exit(f"the transient stopped at {t[-1]:.4e} s, before the last read at {reads[-1]:.4e} s")
    return np.interp(reads, t, vout)


def run_seconds():
    """Wall time of this run's ngspice: from its deck's writing to its log's last line."""
    run = run_dir()
    return (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime


def report(figures):
    """Print each figure as `name = number`, and the run's ngspice time last (design review R12)."""
    for name, value in {**figures, "run_seconds": run_seconds()}.items():
        print(f"{name} = {value:.5g}")
