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


def test_a_command_bench_counts_its_ngspice_runs(tmp_path):
    import os
    bench = tmp_path / "spec/model/tt"
    for name, seconds in (("loop", 1200), ("pm1", 60)):
        deck = bench / name
        deck.mkdir(parents=True)
        (deck / "run.sp").write_text("deck\n")
        (deck / "run.log").write_text("log\n")
        start = (deck / "run.sp").stat().st_mtime
        os.utime(deck / "run.log", (start + seconds, start + seconds))
    (bench / "command.log.cmd").write_text("python3 bench/model_bench.py\n")
    (bench / "command.log").write_text("model_sndr_db = 240\n")
    totals, runs = runtimes.minutes(tmp_path)
    assert totals == pytest.approx({"model": 21.0})
    assert runs == {"model": 1}
