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
