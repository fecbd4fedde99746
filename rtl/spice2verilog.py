#!/usr/bin/env python3
"""Write the gate-level SPICE netlist of the logic (rtl/json2spice.py's) as structural Verilog.

Usage: spice2verilog.py NETLIST.spice TOP KIT_CELLS.v OUT.v [--ties]

NETLIST.spice is read with its .include files. Every X instance of TOP becomes an instance of
its kit cell with named pins, in the order of the cell's .subckt; the supply pins are dropped.
A signal pin on vdd or vss becomes 1'b1 or 1'b0, or with --ties the output of a kit tie cell
(sg13g2_tiehi, sg13g2_tielo), as a place-and-route flow wants it.
"""
import re
import sys
from pathlib import Path

SUPPLIES = {"vdd": "1'b1", "vss": "1'b0"}
SUPPLY_PINS = {"VDD", "VSS"}
TIES = {"vdd": ("sg13g2_tiehi", "L_HI"), "vss": ("sg13g2_tielo", "L_LO")}


def spice_lines(path, seen=None):
    """Lines of a SPICE file and its .include files, continuations joined, comments dropped."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    lines = []
    for line in joined:
        m = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if m:
            lines += spice_lines(path.parent / m.group(1), seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Map each .subckt name to (its ports, its instance lines)."""
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def kit_outputs(path):
    """Map each kit cell's Verilog module to the names of its output pins."""
    outputs, module = {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            module = m.group(1)
            outputs[module] = set()
            continue
        m = re.match(r"\s*output\s+([^;]+);", line)
        if m and module is not None:
            outputs[module] |= {p.strip() for p in m.group(1).split(",")}
    return outputs


def main(netlist, top, kit_verilog, out, ties=False):
    cells = subcircuits(spice_lines(netlist))
    if top not in cells:
        raise SystemExit(f"no .subckt {top} in {netlist}")
    outputs = kit_outputs(kit_verilog)
    ports, body = cells[top]
    signals = [p for p in ports if p not in SUPPLIES]

    instances, driven, nets, used_ties = [], set(), set(), set()
    for words in body:
        if not words[0].upper().startswith("X"):
            raise SystemExit(f"{top}: {words[0]} is not a cell instance")
        name, nodes, ctype = words[0], words[1:-1], words[-1]
        if ctype not in cells or ctype not in outputs:
            raise SystemExit(f"{name}: cell {ctype} is in neither {netlist} nor {kit_verilog}")
        pins = cells[ctype][0]
        if len(pins) != len(nodes):
            raise SystemExit(f"{name} ({ctype}): {len(nodes)} nodes for {len(pins)} pins")
        connections = []
        for pin, node in zip(pins, nodes):
            if pin in SUPPLY_PINS:
                if node != pin.lower():
                    raise SystemExit(f"{name} ({ctype}): supply pin {pin} on {node}")
                continue
            if node in SUPPLIES:
                if pin in outputs[ctype]:
                    raise SystemExit(f"{name} ({ctype}): output {pin} on the supply {node}")
                if ties:
                    used_ties.add(node)
                    node = f"tie_{node}"
                else:
                    node = SUPPLIES[node]
            else:
                nets.add(node)
                if pin in outputs[ctype]:
                    driven.add(node)
            connections.append(f".{pin}({node})")
        instances.append(f"    {ctype} {name} ({', '.join(connections)});")

    for supply in sorted(used_ties):
        ctype, pin = TIES[supply]
        instances.insert(0, f"    {ctype} tie_{supply}_cell (.{pin}(tie_{supply}));")
        nets.add(f"tie_{supply}")

    lines = [f"// {top}: written by rtl/spice2verilog.py from {netlist}; do not edit.",
             f"module {top} ({', '.join(signals)});"]
    for port in signals:
        lines.append(f"    {'output' if port in driven else 'input'} {port};")
    for net in sorted(nets - set(signals)):
        lines.append(f"    wire {net};")
    lines += instances + ["endmodule", ""]
    Path(out).write_text("\n".join(lines))


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "--ties"]
    if len(args) != 4:
        raise SystemExit(__doc__)
    main(*args, ties="--ties" in sys.argv[1:])
