"""The model bench: block runs at this corner give the real-number model (model/emejit_model.sv)
its parameters, the model runs the sndr, two-tone and jitter conditions, and at tt two fresh
whole-loop runs give the transistors' in-band SNDR under the sndr and the two-tone conditions to
compare with."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import samples

ROOT = Path(__file__).resolve().parents[1]
RUN = samples.run_dir()
FS = 20e6

# the sndr bench's conditions, and the specification's jitter conditions
SNDR = {"fin": 7 / 128 * FS, "amp": 0.25, "settle": 32, "samples": 128, "band": 12, "bin": 7}
TWOTONE = {"fin": 5 / 128 * FS, "fin2": 7 / 128 * FS, "amp": 0.125, "amp2": 0.125, "settle": 32,
           "samples": 128}
JITTER = {"fin": 389 / 4096 * FS, "amp": 0.25, "settle": 64, "samples": 4096, "bin": 389,
          "sigma": 100e-12, "seed": 11}
JITTER_BAND = int(2e6 / FS * 4096)

# the model's integration step and the OTA output range it clips at (differential peak, a
# side's swing kept 0.15 V below half the supply)
STEP = 0.25e-9
HEADROOM = 0.15

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)


def spiceinit(folder):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# a probe below an instance inside the drawn int1 (xint1.xbd1a.pg): Magic's netlist is flat, so
# the net is xint1.xbd1a_pg, as signoff names it in its own runs
INSIDE_INT1 = re.compile(r"\b((?:\w+\.)*xint1)\.(\w+(?:\.\w+)+)", re.I)


def expand(path, seen=()):
    """A deck's text with the project's own .include files inlined; int1's schematic is left out,
    since the extracted int1 comes with signoff's netlist."""
    out = []
    for line in (ROOT / path).read_text().splitlines():
        line = INSIDE_INT1.sub(lambda m: m[1] + "." + m[2].replace(".", "_"), line)
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and not m[1].startswith("$") and (ROOT / m[1]).is_file():
            if m[1] != "spice/int1.spice" and m[1] not in seen:
                out.extend(expand(m[1], seen + (m[1],)))
            continue
        out.append(line)
    return out


def start(name, lines, changes=()):
    """Starts a deck (its lines, title first) at this corner through signoff's header and
    netlist, in a folder of its own."""
    folder = RUN / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    lines = list(lines)
    for old, new in changes:
        hits = [i for i, line in enumerate(lines) if line.startswith(old)]
        if len(hits) != 1:
            sys.exit(f"{name}: {len(hits)} lines start with {old!r}")
        lines[hits[0]] = new
    # the netlist beside the deck, as in signoff's own run folders (the sndr post script reads it)
    shutil.copyfile(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")
    text = "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      ".include cells.spice"] + lines[1:]) + "\n"
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)


def simulate(name, lines, changes=()):
    """Runs a deck to its end; returns what it printed as name = number. Any ngspice error stops
    the bench."""
    folder, job = start(name, lines, changes)
    return figures(folder, job.wait())


def figures(folder, code):
    log = (folder / "run.log").read_text()
    for bad in ("Timestep too small", "simulation(s) aborted", "Error:", "error:"):
        if bad in log:
            sys.exit(f"{folder.name}: ngspice: {bad} (see {folder / 'run.log'})")
    if code != 0:
        sys.exit(f"{folder.name}: ngspice exited with {code}")
    found = {m[1]: float(m[2]) for m in FIGURE.finditer(log)}
    return found


def post(folder, script):
    """Figures that a bench's post script prints for a run folder of this bench."""
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(ROOT / script)], env=env, capture_output=True,
                          text=True)
    if done.returncode != 0:
        sys.exit(f"{script} on {folder.name}: {done.stderr}")
    return {m[1]: float(m[2]) for m in FIGURE.finditer(done.stdout)}


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        sys.exit(f"{where} printed no {name}")
    return found[name]


def geometry(path, instance):
    """w and l (um) of one cap_cmim or rppd instance line of a hand-written level."""
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            size = dict(f.split("=", 1) for f in fields if "=" in f)
            return float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))
    sys.exit(f"{path} has no instance {instance}")


def passives():
    """R1, C1, R2, C2, Co, Cf and CL at this corner: replicas of the drawn and schematic devices'
    geometry, simulated here, so that a change to a device reaches the model."""
    devices = {
        "c1": ("spice/int1.spice", "xc1p", "cap_cmim"),
        "c2": ("spice/int2.spice", "xc2p", "cap_cmim"),
        "co": ("spice/sampler.spice", "xcoap", "cap_cmim"),
        "cf": ("spice/sampler.spice", "xcfap", "cap_cmim"),
        "cl": ("bench/nextstage.spice", "xclp", "cap_cmim"),
        "r1": ("spice/int1.spice", "xr1p", "rppd"),
        "r2": ("spice/int2.spice", "xr2p", "rppd"),
    }
    lines = ["model bench: passives at the corner"]
    for name, (path, inst, kind) in devices.items():
        w, l = geometry(path, inst)
        if kind == "cap_cmim":
            lines.append(f"x{name} n{name} 0 cap_cmim w={w}u l={l}u")
        else:
            lines += [f"v{name} a{name} 0 dc 0.1", f"x{name} a{name} b{name} 0 rppd w={w}u l={l}u b=0",
                      f"v{name}m b{name} 0 0"]
    lines += [".control", "op"]
    for name, (_, _, kind) in devices.items():
        if kind == "cap_cmim":
            lines.append(f"let {name}_f = @c.x{name}.c1[capacitance]")
        else:
            lines.append(f"let {name}_f = 0.1/abs(i(v{name}m))")
        lines.append(f'echo "{name} = $&{name}_f"')
    lines += [".endc", ".end"]
    return simulate("passives", lines)


def parameters():
    """The model's parameters from the block runs of this corner."""
    pas = passives()
    pg = simulate("phasegen", expand("bench/phasegen.sp"))
    pm1 = simulate("pm1", expand("bench/pm1.sp"))
    pm2 = simulate("pm2", expand("bench/pm2.sp"))
    ds = need(pg, "ds_ns", "phasegen") * 1e-9
    d1_width = need(pg, "d1_a_ns", "phasegen") * 1e-9
    d1_end = ds - need(pg, "d1_to_smp_ns", "phasegen") * 1e-9
    d2_start = ds + (need(pg, "trk_after_smp_ns", "phasegen") + need(pg, "tn_smp_trk_ns", "phasegen")) * 1e-9
    # the int1 dump over this corner's own d1 window
    dump = simulate("dump", expand("bench/dump.sp"),
                    [(".param tper=50n win=", f".param tper=50n win={d1_width * 1e9:.4g}n vheld=0.25")])
    simulate("switches", expand("bench/switches.sp"))
    sw = post(RUN / "switches", "bench/switches_post.py")
    vdd = float(os.environ["SIGNOFF_VDD"])
    par = {name: need(pas, name, "passives") for name in ("r1", "c1", "r2", "c2", "co", "cf", "cl")}
    par.update({
        "gain1": 10 ** (need(pm1, "dc_gain_db_track", "pm1") / 20),
        "gain2": 10 ** (need(pm2, "dc_gain_db_track", "pm2") / 20),
        "tau1": 1 / (2 * math.pi * need(pm1, "ugf_mhz_dump", "pm1") * 1e6),
        "tau2": 1 / (2 * math.pi * need(pm2, "ugf_mhz_dump", "pm2") * 1e6),
        "ds": ds,
        "d1_start": d1_end - d1_width,
        "d1_width": d1_width,
        "d2_start": d2_start,
        "pedestal_offset": need(sw, "held_offset_mv", "switches") * 1e-3,
        "pedestal_gain": need(sw, "held_gain_err_pct", "switches") * 1e-2 * par["co"] / (par["co"] + par["cl"]),
        "pedestal_cubic": need(sw, "held_cubic", "switches"),
        "pedestal_quintic": need(sw, "held_quintic", "switches"),
        "residue_small": need(dump, "residue_pct", "dump") * 1e-2,
        "residue_large": need(dump, "residue_large_pct", "dump") * 1e-2,
        "vmax": 2 * (vdd / 2 - HEADROOM),
        "step": STEP,
    })
    return par


def compile_model():
    exe = RUN / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(ROOT / "model/emejit_model.sv"),
                           str(ROOT / "bench/model_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not exe.is_file():
        sys.exit("iverilog: " + done.stderr)
    return exe


def run_model(exe, par, name, **cond):
    out = RUN / f"{name}.txt"
    args = [f"+{k}={v:.10g}" for k, v in par.items()]
    args += [f"+{k}={cond[k]}" for k in ("fin", "amp", "settle", "samples")]
    args += [f"+fin2={cond.get('fin2', 0)}", f"+amp2={cond.get('amp2', 0)}",
             f"+sigma={cond.get('sigma', 0)}", f"+seed={cond.get('seed', 1)}",
             f"+jitter={cond.get('jitter', 'none')}", f"+out={out}"]
    done = subprocess.run(["vvp", "-n", str(exe)] + args, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout or "Error" in done.stdout:
        sys.exit(f"model run {name}: {done.stdout}{done.stderr}")
    data = np.loadtxt(out, comments="#")
    if data.ndim != 2 or data.shape[0] != cond["samples"]:
        sys.exit(f"model run {name}: {out} holds no record of {cond['samples']} samples")
    return data[:, 1], data[:, 2]


def transistor_figure(folder, job, script, name):
    """A figure of a whole-loop bench's deck run afresh here, from that bench's post script."""
    figures(folder, job.wait())
    return need(post(folder, script), name, script)


def sweep(exe, par, sigma):
    """In-band SJNR of emejit and of the plain sampler against OSR at jitter sigma: for each OSR a
    coherent tone near 95 % of its band edge, every edge jittered. Writes sjnr_osr.txt."""
    n = JITTER["samples"]
    rows = []
    for osr in range(2, 17):
        band = int(n / (2 * osr))
        sig = int(0.95 * band) | 1
        cond = {**JITTER, "fin": sig / n * FS, "sigma": sigma}
        clean, plain_clean = run_model(exe, par, f"osr{osr}_none", **cond)
        every, plain = run_model(exe, par, f"osr{osr}_all", **cond, jitter="all")
        rows.append((osr, sig / n * FS, measure.sjnr_db(clean, every, sig, band),
                     measure.sjnr_db(plain_clean, plain, sig, band)))
    np.savetxt(RUN / "sjnr_osr.txt", rows,
               header=f"jitter {sigma:g} s rms\nosr tone_hz emejit_sjnr_db plain_sjnr_db")
    for osr, _, ours, plain in rows:
        print(f"sjnr_advantage_osr{osr}_db = {ours - plain:.6g}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "sjnr":
        exe = compile_model()
        sweep(exe, parameters(), float(sys.argv[2]))
        return

    # at tt the whole loop runs on transistors beside the block runs (one thread each), under the
    # sndr conditions and under the two-tone bench's, whose in-band products are the circuit's
    # own distortion (design review P1)
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    loop = start("loop", expand("bench/sndr.sp")) if typical else None
    loop2 = start("twotone", expand("bench/twotone.sp")) if typical else None
    par = parameters()
    exe = compile_model()

    y, _ = run_model(exe, par, "model_sndr", **SNDR)
    two, _ = run_model(exe, par, "model_twotone", **TWOTONE)
    clean, plain_clean = run_model(exe, par, "jitter_none", **JITTER)
    every, plain = run_model(exe, par, "jitter_all", **JITTER, jitter="all")
    sampling, _ = run_model(exe, par, "jitter_sample", **JITTER, jitter="sample")

    sig = JITTER["bin"]
    sjnr = measure.sjnr_db(clean, every, sig, JITTER_BAND)
    sjnr_plain = measure.sjnr_db(plain_clean, plain, sig, JITTER_BAND)
    fig = {
        "model_sndr_db": measure.sndr_db(y, SNDR["bin"], SNDR["band"]),
        "model_thd_db": measure.thd_db(y, SNDR["bin"]),
        "model_twotone_db": measure.sndr_db(two, (5, 7), 12),
        "emejit_sjnr_db": sjnr,
        "plain_sjnr_db": sjnr_plain,
        "jitter_advantage_db": sjnr - sjnr_plain,
        "jitter_advantage_sampling_db": measure.sjnr_db(clean, sampling, sig, JITTER_BAND) - sjnr_plain,
        "jitter_advantage_fullband_db": sjnr - measure.sjnr_db(plain_clean, plain, sig),
    }
    fig.update({f"par_{k}": v for k, v in par.items() if k != "step"})
    if typical:
        fig["transistor_sndr_db"] = transistor_figure(*loop, "bench/sndr_post.py", "sndr_db")
        fig["sndr_error_db"] = abs(fig["model_sndr_db"] - fig["transistor_sndr_db"])
        fig["transistor_twotone_db"] = transistor_figure(*loop2, "bench/twotone_post.py", "sndr2_db")
        fig["twotone_error_db"] = abs(fig["model_twotone_db"] - fig["transistor_twotone_db"])
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
