"""The largest voltage across a gate oxide of the boosted lines' devices and of the gate boosters,
over a whole-loop transient (design review G4), with the devices read from the simulated netlist."""
import numpy as np

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The boosted NMOS gate lines, and the gboost cells: the sampler's from its schematic (devices
# under the instance), int1's from its extraction (nets named instance_node by Magic)
BOOSTED = ("xdut.xsmp.trkah", "xdut.xsmp.trkbh", "xdut.xint1.d1ah", "xdut.xint1.d1bh")
GBOOST = ("xdut.xsmp.xbta.", "xdut.xsmp.xbtb.", "xdut.xint1.xbd1a_", "xdut.xint1.xbd1b_")


def statements(text):
    """SPICE lines with their continuations joined and comments dropped, in lower case."""
    out = []
    for raw in text.lower().splitlines():
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("a continuation line opens the netlist")
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def parse(text):
    """Subcircuits (name -> (ports, instances)) and the top-level instances. An instance is
    (name, nodes, cell); only X lines are kept, and a cell defined twice keeps its first body,
    as ngspice does."""
    cells, top, body = {}, [], None
    for line in statements(text):
        words = line.split()
        # parameters start at the first name=value (their expressions may hold spaces)
        for i, word in enumerate(words):
            if "=" in word or word == "params:":
                words = words[:i]
                break
        if words[0] == ".subckt":
            body = (words[1], words[2:], [])
        elif words[0] == ".ends":
            if body is None:
                raise ValueError(".ends without .subckt")
            cells.setdefault(body[0], (body[1], body[2]))
            body = None
        elif words[0].startswith("x"):
            instance = (words[0], words[1:-1], words[-1])
            (top if body is None else body[2]).append(instance)
    if body is not None:
        raise ValueError(f"subcircuit {body[0]} has no .ends")
    return cells, top


def flatten(cells, top):
    """Every MOS device under the top-level instances, as (path, drain, gate, source, bulk) with
    ngspice's node names (xdut.xsmp.trkah; a port takes its parent's net, ground is 0)."""
    devices = []

    def walk(instances, prefix, nets):
        for name, nodes, cell in instances:
            mapped = [nets.get(n, prefix + n) for n in nodes]
            if cell in MOS:
                if len(mapped) != 4:
                    raise ValueError(f"{prefix}{name}: a MOS device needs four nodes")
                devices.append((prefix + name, *mapped))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(mapped):
                    raise ValueError(f"{prefix}{name}: {len(mapped)} nodes for the {len(ports)} ports of {cell}")
                walk(body, prefix + name + ".", dict(zip(ports, mapped)))

    walk(top, "", {"0": "0", "gnd": "0"})
    return devices


def boosted_devices(devices, lines=BOOSTED, boosters=GBOOST):
    """The devices with a terminal on a boosted line, or inside or on a net of a gate booster."""
    chosen = []
    for device in devices:
        path, nodes = device[0], device[1:]
        if any(n in lines or n.startswith(boosters) for n in nodes) or path.startswith(boosters):
            chosen.append(device)
    for line in lines:
        if not any(d[2] == line for d in chosen):
            raise ValueError(f"no gate on the boosted line {line}")
    for booster in boosters:
        if not any(d[0].startswith(booster) or any(n.startswith(booster) for n in d[1:]) for d in chosen):
            raise ValueError(f"no device of the gate booster {booster}")
    return chosen


def largest(devices, voltages):
    """Largest |gate - drain|, |gate - source| or |gate - bulk| of the devices over the record.
    voltages maps node names to waveforms (ground, 0, needs none)."""
    def v(node):
        if node == "0":
            return 0.0
        if node not in voltages:
            raise ValueError(f"node {node} was not saved")
        return voltages[node]

    worst = 0.0
    for _, drain, gate, source, bulk in devices:
        vg = v(gate)
        for other in (drain, source, bulk):
            across = np.max(np.abs(vg - v(other)))
            if not np.isfinite(across):
                raise ValueError(f"the voltage across the gate of a device on {gate} is not a number")
            worst = max(worst, float(across))
    if not devices:
        raise ValueError("no device to judge")
    return worst


def read(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as node name -> waveform."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    out = {}
    for name, column in zip(names, data.T):
        if name.startswith("v(") and name.endswith(")"):
            out[name[2:-1].lower()] = column
    return out
