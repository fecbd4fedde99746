"""Tests of the model bench's own code (bench/model_bench.py) and of the model testbench's jitter."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import model_bench

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = {"r1": 14.06e3, "c1": 8.91e-12, "r2": 10e3, "c2": 2.05e-12, "co": 4e-12, "cf": 4e-12,
           "cl": 0.5e-12, "gain1": 1000, "gain2": 1000, "tau1": 1.2e-9, "tau2": 3e-9,
           "ds": 10.7e-9, "d1_start": 1.5e-9, "d1_width": 8.7e-9, "d2_start": 11.5e-9,
           "pedestal_offset": 0, "pedestal_gain": 0, "pedestal_cubic": 0, "pedestal_quintic": 0,
           "residue_small": 0.01, "residue_large": 0.01, "vmax": 0.9, "step": 0.25e-9}


def test_geometry_reads_the_instance_line(tmp_path, monkeypatch):
    (tmp_path / "level.spice").write_text("* C2\nxc2p g2p v2n cap_cmim w=36.9u l=18.45u m=1\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    assert model_bench.geometry("level.spice", "xc2p") == (36.9, 18.45)
    with pytest.raises(SystemExit):
        model_bench.geometry("level.spice", "xc2n")


def test_decks_leave_out_int1_schematic():
    lines = model_bench.expand("bench/sndr.sp")
    assert not any("subckt int1 " in line.lower() for line in lines)
    assert any(line.lower().startswith(".subckt int2 ") for line in lines)


def test_plain_sampler_takes_the_jitter_it_is_given(tmp_path):
    # an impulse sampler of a sine with white jitter: SJNR = 20 log10(1 / (2 pi fin sigma)) over
    # the Nyquist band, so a draw per edge of the wrong size or a shared draw would show
    exe = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(ROOT / "model/emejit_model.sv"),
                    str(ROOT / "bench/model_tb.sv")], check=True)
    fin, sigma = 97 / 1024 * 20e6, 200e-12
    common = [f"+{k}={v}" for k, v in NOMINAL.items()] + [
        f"+fin={fin}", "+amp=0.25", "+settle=8", "+samples=1024", "+seed=5", f"+sigma={sigma}"]
    records = {}
    for mode in ("none", "all"):
        out = tmp_path / f"{mode}.txt"
        subprocess.run(["vvp", "-n", str(exe)] + common + [f"+jitter={mode}", f"+out={out}"],
                       check=True, capture_output=True)
        records[mode] = np.loadtxt(out)
    clean, jittered = records["none"][:, 2], records["all"][:, 2]
    got = measure.sjnr_db(clean, jittered, 97)
    assert got == pytest.approx(measure.impulse_sjnr_db(fin, sigma), abs=0.6)


def test_probes_inside_the_drawn_int1_take_its_flat_names():
    lines = model_bench.expand("bench/switches.sp")
    assert not any("xint1.xbd1a.pg" in line for line in lines)
    assert any("xint1.xbd1a_pg" in line for line in lines)
