"""pm1 and pm2 post-processing: the lower margin of the two frozen phases, and the largest .op
deviation."""
import re
import sys

import samples

PHASES = ("track", "dump")
PER_PHASE = ("pm_deg", "ugf_mhz", "dc_gain_db", "cm_pm_deg", "vcmfb_v", "ocm_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log):
    """name -> value of every `name = number` line; a name printed twice with two values fails."""
    found = {}
    for m in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", log, re.M):
        value = float(m[2])
        if m[1] in found and found[m[1]] != value:
            sys.exit(f"run.log prints {m[1]} twice, as {found[m[1]]} and {value}")
        found[m[1]] = value
    return found


def per_phase(fig):
    """{phase: {figure: value}} for both phases, op_dev_mv the largest of the phase's deviations;
    a missing figure, or deviations printed for one phase and not the other, fails."""
    missing = [f"{name}_{ph}" for ph in PHASES for name in PER_PHASE if f"{name}_{ph}" not in fig]
    if missing:
        sys.exit("run.log lacks " + ", ".join(missing))
    devs = {ph: {m[1]: v for k, v in fig.items() if (m := re.fullmatch(rf"dev_(\w+)_mv_{ph}", k))}
            for ph in PHASES}
    if not devs[PHASES[0]] or any(set(d) != set(devs[PHASES[0]]) for d in devs.values()):
        sys.exit(f"run.log's .op deviations differ between the phases or are missing: {devs}")
    out = {ph: {name: fig[f"{name}_{ph}"] for name in PER_PHASE} for ph in PHASES}
    for ph in PHASES:
        out[ph]["op_dev_mv"] = max(devs[ph].values())
    return out


def pick(phases):
    """The figures of the bench from each phase's own."""
    low = min(phases, key=lambda ph: phases[ph]["pm_deg"])
    return {
        "pm_deg": phases[low]["pm_deg"],
        "ugf_mhz": phases[low]["ugf_mhz"],
        "dc_gain_db": phases[low]["dc_gain_db"],
        "vcmfb_v": phases[low]["vcmfb_v"],
        "ocm_v": phases[low]["ocm_v"],
        "cm_pm_deg": min(p["cm_pm_deg"] for p in phases.values()),
        "op_dev_mv": max(p["op_dev_mv"] for p in phases.values()),
        **{f"op_dev_mv_{ph}": p["op_dev_mv"] for ph, p in phases.items()},
    }


def main():
    log = (samples.run_dir() / "run.log").read_text()
    samples.report(pick(per_phase(printed(log))))


if __name__ == "__main__":
    main()
