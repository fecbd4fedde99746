"""Tests of the phase-margin benches' picks between their two frozen phases (bench/pm_post.py)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
import pm_post


def log(track, dump):
    """A run.log printing each phase's figures as the decks do, among other lines."""
    lines = ["Note: no compatibility mode selected!", "ugf                 =  8.25e+07 at= 1e+03"]
    for ph, fig in (("track", track), ("dump", dump)):
        lines += [f"{name}_{ph} = {value}" for name, value in fig.items()]
    return "\n".join(lines) + "\n"


def phase(pm, ugf, cm, dev_a, dev_b, vcmfb=0.4, ocm=0.6, gain=67.0):
    return {"boost_trk_v": 1.38, "vcmfb_v": vcmfb, "ocm_v": ocm, "dev_vcmfb_mv": dev_a,
            "dev_ocm_mv": dev_b, "pm_deg": pm, "ugf_mhz": ugf, "dc_gain_db": gain, "cm_pm_deg": cm}


def figures(text):
    return pm_post.pick(pm_post.per_phase(pm_post.printed(text)))


def test_known_answer():
    fig = figures(log(phase(71.9, 82.6, 75.1, 0.05, 0.09, vcmfb=0.396, gain=67.46),
                      phase(91.0, 34.4, 89.2, 0.02, 0.01, vcmfb=0.397, gain=67.50)))
    assert fig["pm_deg"] == pytest.approx(71.9)
    assert fig["ugf_mhz"] == pytest.approx(82.6)
    assert fig["dc_gain_db"] == pytest.approx(67.46)
    assert fig["vcmfb_v"] == pytest.approx(0.396)
    assert fig["cm_pm_deg"] == pytest.approx(75.1)
    assert fig["op_dev_mv"] == pytest.approx(0.09)
    assert fig["op_dev_mv_track"] == pytest.approx(0.09)
    assert fig["op_dev_mv_dump"] == pytest.approx(0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_values_in_both_orders(swap):
    # the lower margin in one phase, the lower common-mode margin and the larger deviation in the other
    a = phase(65.0, 100.0, 80.0, 0.5, 0.1, ocm=0.61)
    b = phase(70.0, 50.0, 60.0, 0.2, 3.0, ocm=0.59)
    fig = figures(log(b, a) if swap else log(a, b))
    assert fig["pm_deg"] == pytest.approx(65.0)
    assert fig["ugf_mhz"] == pytest.approx(100.0)
    assert fig["ocm_v"] == pytest.approx(0.61)
    assert fig["cm_pm_deg"] == pytest.approx(60.0)
    assert fig["op_dev_mv"] == pytest.approx(3.0)


def test_missing_figure_fails():
    text = log(phase(70, 80, 75, 0.1, 0.1), phase(80, 40, 85, 0.1, 0.1)).replace("pm_deg_dump", "pm_dump")
    with pytest.raises(SystemExit):
        figures(text)


def test_deviation_of_one_phase_only_fails():
    dump = phase(80, 40, 85, 0.1, 0.1)
    del dump["dev_ocm_mv"]
    with pytest.raises(SystemExit):
        figures(log(phase(70, 80, 75, 0.1, 0.1), dump))


def test_figure_printed_twice_with_two_values_fails():
    text = log(phase(70, 80, 75, 0.1, 0.1), phase(80, 40, 85, 0.1, 0.1)) + "pm_deg_track = 50\n"
    with pytest.raises(SystemExit):
        figures(text)


def run_post(folder, text=None):
    (folder / "run.sp").write_text("deck\n")
    if text is not None:
        (folder / "run.log").write_text(text)
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(BENCH / "pm_post.py")], env=env,
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    done = run_post(tmp_path, log(phase(70, 80, 75, 0.1, 0.2), phase(80, 40, 85, 0.1, 0.1)))
    assert done.returncode == 0, done.stderr
    assert "pm_deg = 70\n" in done.stdout
    assert "op_dev_mv = 0.2\n" in done.stdout


def test_missing_log_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_garbled_log_fails(tmp_path):
    text = log(phase(70, 80, 75, 0.1, 0.2), phase(80, 40, 85, 0.1, 0.1))
    garbled = text.replace("pm_deg_track = 70", "pm_deg_track = 7o.0").replace("ugf_mhz_dump = 40", "ugf_mhz_dump")
    done = run_post(tmp_path, garbled)
    assert done.returncode != 0
    assert " = " not in done.stdout
