"""The benches' post scripts fail on a missing or garbled input instead of printing a figure."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# script: the data files it reads from the run folder
POSTS = {
    "bench/sndr_post.py": ["sndr.dat"],
    "bench/offset_post.py": ["offset.dat"],
    "bench/twotone_post.py": ["twotone.dat"],
    "bench/noise_post.py": ["noise_track.dat", "noise_d1.dat", "noise_d2.dat", "noise_out.dat",
                            "noise_rppd.dat"],
}


def run_post(script, folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    return subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def run_folder(tmp_path, log=""):
    (tmp_path / "run.sp").write_text("deck\n")
    (tmp_path / "run.log").write_text(log)
    return tmp_path


@pytest.mark.parametrize("script", POSTS)
def test_missing_data_fails(script, tmp_path):
    result = run_post(script, run_folder(tmp_path))
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", POSTS)
def test_garbled_data_fails(script, tmp_path):
    folder = run_folder(tmp_path, "cap_o_pf = 4\n")
    for name in POSTS[script]:
        (folder / name).write_text("time v\n0 0.1\n1e-9 oops\nnot a number at all\n")
    result = run_post(script, folder)
    assert result.returncode != 0
    assert " = " not in result.stdout
