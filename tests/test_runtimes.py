"""Tests of the CI's run-time table (bench/runtimes.py)."""
import pytest

import runtimes


def post(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"sndr_db = 90\nrun_seconds = {seconds}\n")


def test_minutes_per_bench_and_fault(tmp_path):
    post(tmp_path / "spec/sndr/tt", 600)
    post(tmp_path / "spec/sndr/ss", 1200)
    post(tmp_path / "spec/offset/tt/3", 60)
    post(tmp_path / "faults/small_cap/run/spec/pm2/tt", 30)
    totals, runs = runtimes.minutes(tmp_path)
    assert totals == pytest.approx({"sndr": 30.0, "offset": 1.0, "small_cap: pm2": 0.5})
    assert runs == {"sndr": 2, "offset": 1, "small_cap: pm2": 1}


def test_a_post_log_without_its_time_fails(tmp_path):
    post(tmp_path / "spec/sndr/tt", 600)
    (tmp_path / "spec/sndr/tt/post.log").write_text("sndr_db = 90\n")
    with pytest.raises(SystemExit):
        runtimes.minutes(tmp_path)


def test_an_empty_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        runtimes.minutes(tmp_path)
