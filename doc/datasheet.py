"""Writes doc/datasheet.md from the result files of a signoff run of signoff/emejit.toml and of
signoff/int1.toml (make datasheet RUN=... INT1=... SJNR=... LABEL="...").

Every figure is read from the runs' values.csv, the benches' printed figures (post.log,
command.log) and the model's SJNR sweep; nothing is typed in."""
import csv
import re
import sys
from pathlib import Path

import numpy as np

import plots

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$", re.M)

# what each bench simulates: the first integrator from its extraction wherever it is in the deck
NETLIST = {"sndr": "extracted int1", "twotone": "extracted int1", "offset": "extracted int1",
           "noise": "extracted int1", "pm1": "extracted int1", "dump": "extracted int1",
           "pm2": "schematic", "switches": "schematic", "phasegen": "schematic", "model": "model",
           "int1_gain": "extracted int1", "ctrl_bench": "RTL", "ctrl_flow": "routed logic"}


def printed(run, bench, corner):
    """Figures a bench printed at a corner: the post script's, or the command's."""
    folder = Path(run) / "spec" / bench / corner
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            found.update({m[1]: float(m[2]) for m in FIGURE.finditer(path.read_text())})
    return found


def rows(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet: no {path}")
    with open(path) as f:
        return list(csv.DictReader(f))


def value(table, row, corner):
    hits = [float(r["value"]) for r in table if r["row"] == row and r["where"] == corner]
    return hits[0] if hits else None


def cell(x, fmt="{:.1f}"):
    return "" if x is None else fmt.format(x)


def figure_table(run, table):
    lines = ["| figure | tt | ss | ff | bench | netlist |", "|---|---|---|---|---|---|"]
    specs = [
        ("in-band SNDR, -6 dBFS at 1.094 MHz (dB)", "sndr", "sndr_db", "{:.1f}"),
        ("two-tone in-band SNDR, bins 5 and 7 at -12 dBFS (dB)", "twotone", "sndr2_db", "{:.1f}"),
        ("full-band THD at -6 dBFS (dB)", "sndr", "thd_db", "{:.1f}"),
        ("supply power (mW)", "sndr", "power_mw", "{:.2f}"),
        ("held output, peak to peak at -6 dBFS (V)", "sndr", "vout_pp_v", "{:.3f}"),
        ("a1 / a2 as realised", "sndr", ("loop_a1", "loop_a2"), "{:.3f}"),
        ("Ds after the rising edge (ns)", "sndr", "ds_max_ns", "{:.2f}"),
        ("int1 dump window (ns)", "sndr", "d1_min_ns", "{:.2f}"),
        ("input-referred noise, 0.1 to 2 MHz (uVrms)", "noise", "noise_uvrms", "{:.1f}"),
        ("OTA1 phase margin in its loop (deg)", "pm1", "pm_deg", "{:.1f}"),
        ("OTA2 phase margin in its loop (deg)", "pm2", "pm_deg", "{:.1f}"),
        ("jitter advantage, every edge jittered (dB)", "model", "jitter_advantage_db", "{:.2f}"),
        ("jitter advantage, sampling edges alone (dB)", "model", "jitter_advantage_sampling_db", "{:.2f}"),
        ("jitter advantage against the plain sampler's full band (dB)", "model", "jitter_advantage_fullband_db", "{:.2f}"),
        ("model in-band SNDR (dB)", "model", "model_sndr_db", "{:.1f}"),
        ("model two-tone in-band SNDR (dB)", "model", "model_twotone_db", "{:.1f}"),
        ("two-tone in-band SNDR, the model bench's own transistor run (dB)", "model", "transistor_twotone_db", "{:.1f}", "extracted int1"),
    ]
    for label, bench, names, fmt, *netlist in specs:
        cells = []
        for corner in CORNERS:
            fig = printed(run, bench, corner)
            if isinstance(names, tuple):
                got = [fig.get(n) for n in names]
                cells.append("" if None in got else " / ".join(fmt.format(g) for g in got))
            else:
                cells.append(cell(fig.get(names), fmt))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {bench} | {(netlist or [NETLIST[bench]])[0]} |")
    return "\n".join(lines)


def offset_statistics(run):
    folder = Path(run) / "spec" / "offset"
    values = []
    for log in sorted(folder.glob("tt*/post.log")):
        found = dict(m.groups() for m in FIGURE.finditer(log.read_text()))
        if "offset_mv" in found:
            values.append(float(found["offset_mv"]))
    if not values:
        return "No offset samples were found in the run."
    v = np.array(values)
    return (f"Over {len(v)} mismatch samples at tt the input-referred offset has a mean of "
            f"{v.mean():+.2f} mV and a standard deviation of {v.std(ddof=1):.2f} mV, so mean "
            f"plus and minus three sigma spans {v.mean() - 3 * v.std(ddof=1):+.2f} to "
            f"{v.mean() + 3 * v.std(ddof=1):+.2f} mV (limit +-15 mV). The samples lie between "
            f"{v.min():+.2f} and {v.max():+.2f} mV.")


def area(int1_run):
    report = Path(int1_run) / "report.json"
    if not report.is_file():
        sys.exit(f"datasheet: no {report}")
    m = re.search(r'"int1\.area_um2":\s*\{\s*"value":\s*([0-9.eE+-]+)', report.read_text())
    if m is None:
        sys.exit(f"datasheet: {report} has no int1.area_um2")
    return float(m[1])


def sjnr_table(sweep):
    path = next(Path(sweep).glob("**/sjnr_osr.txt"), None)
    if path is None:
        return "The SJNR sweep was not found."
    lines = ["| OSR | tone (MHz) | emejit SJNR (dB) | plain sampler SJNR (dB) |", "|---|---|---|---|"]
    for osr, tone, ours, plain in np.loadtxt(path, ndmin=2):
        lines.append(f"| {osr:.0f} | {tone / 1e6:.3f} | {ours:.1f} | {plain:.1f} |")
    return "\n".join(lines)


def spectrum(run, bench, corner, name, out, title):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        sys.exit(f"datasheet: no {path}")
    plots.held_spectrum(np.loadtxt(path), out, title)


def main(run, int1_run, sweep, label):
    docs = Path(__file__).resolve().parent
    table = rows(run)
    jit = printed(run, "model", "tt")
    spectrum(run, "twotone", "ss", "twotone_samples.txt", docs / "twotone-spectrum.png",
             "held output, bins 5 and 7 at -12 dBFS each, ss")
    text = f"""<!-- Generated by doc/datasheet.py (make datasheet) from the result files of {label}; do not edit. -->
# emejit datasheet

emejit is a jitter-shaping front-end sampler for the baseband of a software-defined radio
receiver, on IHP SG13G2. It is a fully differential second-order sampler with switched-capacitor
feedback: two active-RC integrators, and two interleaved banks of bottom-plate hold capacitors
that are both the output and the feedback (a1 = 1 into the first integrator one period after the
sample, a2 = 2 into the second), so that the clock-jitter error is shaped by (1 - z^-1)^2. It runs
at 20 MS/s with an oversampling ratio of 5 (2 MHz band) and a full scale of 1 Vppd, and holds its
output on the next stage's 0.5 pF capacitor.

## Ports

| port | direction | what |
|---|---|---|
| vinp, vinn | input | differential input around vcm, 1 Vppd full scale |
| voutp, voutn | output | held differential output, one value a period, valid just before each rising clock edge |
| vcm | input | common mode, 0.6 V |
| iref | input | 10 uA reference current from the user |
| clk | input | 20 MHz clock, 50 % duty |
| rst_n | input | reset, active low; the integrators are released two rising edges after it rises |
| vdd, vss | supply | 1.08 to 1.32 V |

## Phases

Bank A samples on even rising edges and bank B on odd ones. For the bank that samples at the
rising edge k, the sampling instant is Ds after the edge. Its Co is then held on the output and its
Cf dumped into the second integrator until just before edge k + 1, and its Co is dumped into the
first integrator in the d1 window that follows edge k + 1. Every one of these phases derives from
a rising edge; the falling edge times the common-mode feedback only.

## Figures

Corners: tt (1.20 V, 27 C, typical passives), ss (1.08 V, -20 C, worst-case passives), ff
(1.32 V, 85 C, best-case passives). Each figure is printed by the bench named beside it in
{label}. The first integrator is simulated from its extracted layout in every transistor bench;
the rest of the circuit from its schematics with estimated wire loads. The in-band SNDR of the
transistors is set by the simulator's own tolerance (design review G2), and the circuit's own
in-band error lies below it; the two-tone figure is the circuit's own distortion. The model's
in-band SNDR is its own numerical floor, since every harmonic of the test tone falls out of band.

{figure_table(run, table)}

## Offset

{offset_statistics(run)}

## Jitter

The jitter figures come from the real-number model (model/emejit_model.sv), whose parameters are
taken from block runs at the same corner: white Gaussian edge jitter of 100 ps rms, one draw for
every rising and every falling edge, a tone of 1.8994 MHz at -6 dBFS, 4096 samples. The
specification asks for an advantage of 12 dB over the plain sampler in band. At tt the loop as built
reaches {jit.get("jitter_advantage_db", float("nan")):.1f} dB with every edge jittered, because the
charge packet of each int1 dump is timed by a jittered edge and enters the second integrator shaped
to first order only (design review J1). With the sampling edges alone it reaches
{jit.get("jitter_advantage_sampling_db", float("nan")):.1f} dB, and against the plain sampler's whole
Nyquist band (the reference paper's comparison) {jit.get("jitter_advantage_fullband_db", float("nan")):.1f} dB. Three attempts on the model are
recorded in doc/attempts/ (jitter-1 to jitter-3). In-band SJNR against OSR at typical:

{sjnr_table(sweep)}

![SJNR against OSR](sjnr-osr.png)

## Layout

The first integrator (OTA1 with its common-centroid input pair, C1 as interdigitated unit
capacitors, R1, the d1 and reset gates and the CMFB) is drawn: {area(int1_run):,.0f} um^2.

![int1 layout](int1-layout.png)

## Spectra

![held output spectrum at tt](sndr-spectrum.png)
![two-tone spectrum at ss](twotone-spectrum.png)
"""
    (docs / "datasheet.md").write_text(text)
    print("doc/datasheet.md")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: datasheet.py EMEJIT_RUN INT1_RUN SJNR_RUN LABEL")
    main(*sys.argv[1:])
