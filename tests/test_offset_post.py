"""Tests of the offset bench's settling figure (bench/offset_post.py)."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
import offset_post


def test_drift_known_answer_in_both_orders():
    # two banks alternating 1 and 2, then 3 and 4: the halves' means differ by 2
    y = [1.0, 2.0, 1.0, 2.0, 3.0, 4.0, 3.0, 4.0]
    assert offset_post.drift(np.array(y)) == pytest.approx(2.0)
    assert offset_post.drift(np.array(y[::-1])) == pytest.approx(-2.0)


def test_bank_alternation_alone_is_no_drift():
    assert offset_post.drift(np.array([1.0, 2.0] * 4)) == pytest.approx(0.0)


def test_window_that_splits_the_banks_unevenly_fails():
    with pytest.raises(SystemExit):
        offset_post.drift(np.array([1.0, 2.0, 1.0, 2.0, 1.0, 2.0]))


def test_missing_run_file_fails(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    for script in ("offset_post.py", "sndr_post.py"):
        done = subprocess.run([sys.executable, str(BENCH / script)], env=env, capture_output=True)
        assert done.returncode != 0


def test_offset_and_gain_known_answer():
    # held output 3 mV at zero input and 28 mV at the 50 mV step: gain 0.5, offset 6 mV at the input
    fig = offset_post.figures(np.full(4, 3e-3), np.full(4, 28e-3))
    assert fig["gain"] == pytest.approx(0.5)
    assert fig["offset_mv"] == pytest.approx(6.0)
    fig = offset_post.figures(np.full(4, -3e-3), np.full(4, 22e-3))
    assert fig["offset_mv"] == pytest.approx(-6.0)


def test_larger_drift_of_the_two_windows_in_either_order():
    still = np.full(4, 10e-3)
    small = np.array([-0.05e-3, -0.05e-3, 0.05e-3, 0.05e-3])
    large = np.array([-0.15e-3, -0.15e-3, 0.15e-3, 0.15e-3])
    # gain 0.5 either way: the drift is 0.3 mV at the output, 0.6 mV at the input
    assert offset_post.figures(still + small, 35e-3 + large)["offset_drift_mv"] == pytest.approx(0.6)
    assert offset_post.figures(still + large, 35e-3 + small)["offset_drift_mv"] == pytest.approx(0.6)
    assert offset_post.figures(still - large, 35e-3 + small)["offset_drift_mv"] == pytest.approx(0.6)
