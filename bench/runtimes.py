"""One-thread ngspice minutes of every bench in a signoff run folder, from the run_seconds that
each post script prints (samples.report), and for a command bench from the ngspice runs in its
folder (or, with none, the command's own time), against the CI budget."""
import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_MINUTES = 160


def bench_of(post_log, top):
    """The bench a post.log belongs to: the folder under spec/, with a fault's name before it."""
    parts = post_log.relative_to(top).parts
    bench = parts[parts.index("spec") + 1]
    return f"{parts[1]}: {bench}" if parts[0] == "faults" else bench


def seconds_between(first, last):
    return last.stat().st_mtime - first.stat().st_mtime


def command_seconds(log):
    """A command bench's time: its ngspice runs (each a folder with run.sp and run.log), or the
    command's own, from its command line written at the start to its log's last line."""
    decks = [d for d in log.parent.iterdir() if (d / "run.sp").is_file() and (d / "run.log").is_file()]
    if decks:
        return sum(seconds_between(d / "run.sp", d / "run.log") for d in decks)
    return seconds_between(log.with_name("command.log.cmd"), log)


def minutes(top):
    totals, runs = defaultdict(float), defaultdict(int)
    for log in sorted(top.rglob("post.log")):
        found = re.findall(r"^run_seconds = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)
        if len(found) != 1:
            sys.exit(f"{log}: no run_seconds line")
        name = bench_of(log, top)
        totals[name] += float(found[0]) / 60
        runs[name] += 1
    for log in sorted(top.rglob("command.log")):
        name = bench_of(log, top)
        totals[name] += command_seconds(log) / 60
        runs[name] += 1
    if not totals:
        sys.exit(f"{top}: no post.log with run_seconds")
    return totals, runs


def main(folders):
    grand = 0.0
    for folder in folders:
        totals, runs = minutes(Path(folder))
        for name in sorted(totals, key=totals.get, reverse=True):
            print(f"CI: {folder}: {name:<28} {runs[name]:3d} runs {totals[name]:7.1f} ngspice minutes")
        grand += sum(totals.values())
    print(f"CI: benches took {grand:.1f} ngspice minutes in all (one thread a run; "
          f"budget about {BUDGET_MINUTES} CPU-minutes for the whole run)")


if __name__ == "__main__":
    main(sys.argv[1:])
