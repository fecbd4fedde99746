#!/usr/bin/env python3
"""Merge the finger-by-finger transistors of a Magic extraction into multi-finger devices."""
# Usage: pexmerge.py MAGIC_NETLIST OUT_NETLIST
#
# Magic writes every finger as its own sg13_lv device, so the drawn OTA1 alone is 200 PSP
# instances where the schematic has a handful, and the whole loop ran 43 to 74 % slower. Fingers
# with the same model, w, l, gate and bulk between the same two nets are one device with ng
# fingers (w is the total width in the kit's model, as in the schematics); their junction areas
# and perimeters add. Every other line (wiring capacitors, resistor segments, MIM units) is kept
# as Magic wrote it, so the netlist holds all of the extracted capacitance.
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


def joined_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def merge(lines):
    out, groups = [], {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, drain, gate, source, bulk, model = fields[:6]
            params = dict(p.split("=", 1) for p in fields[6:])
            if "m" in params and value(params["m"]) != 1:
                raise ValueError(f"{name}: a multiplier other than 1 is not merged")
            if int(value(params.get("ng", "1"))) != 1:
                raise ValueError(f"{name}: a device already in fingers is not merged")
            pair = tuple(sorted((drain, source)))
            if (drain, source) != pair:
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = (model, params["w"], params["l"], gate, bulk, pair)
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((name, params))
        else:
            out.append(line)

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, width, length, gate, bulk, (drain, source) = item
        fingers = groups[item]
        first, params = fingers[0]
        count = len(fingers)
        total = {k: sum(value(p[k]) for _, p in fingers) for k in ("ad", "as", "pd", "ps")}
        extra = " ".join(f"{k}={v}" for k, v in params.items()
                         if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
        text.append(f"{first} {drain} {gate} {source} {bulk} {model} w={value(width) * count:.6g} "
                    f"l={length} ng={count} ad={total['ad']:.6g} as={total['as']:.6g} "
                    f"pd={total['pd']:.6g} ps={total['ps']:.6g} {extra}".rstrip())
    return text, sum(len(v) for v in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pexmerge.py MAGIC_NETLIST OUT_NETLIST")
    source, target = sys.argv[1:]
    lines = joined_lines(source)
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"pexmerge: {source} holds no .subckt")
    text, before, after = merge(lines)
    if before == 0:
        sys.exit(f"pexmerge: {source} holds no transistor")
    with open(target, "w") as handle:
        handle.write(f"* Written by layout/pexmerge.py from {source}: {before} fingers as {after} devices\n")
        handle.write("\n".join(text) + "\n")
    print(f"pexmerge: {before} fingers as {after} devices in {target}")


if __name__ == "__main__":
    main()
