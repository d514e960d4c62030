"""Gate-oxide stress: the largest gate-to-source or gate-to-drain voltage in a run, 5 V and 1.8 V devices apart.

The netlist is flattened from a top instance down to the kit's devices, so that
each device's terminals have the names ngspice gives them. The bench asks
ngspice for the largest and smallest of each terminal difference, and the worst
is taken here.
"""

import re

from .waves import WaveError

HIGH_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_(g5v0d10v5|05v0_nvt)$", re.I)
LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell, {parameter: text})])} of every .subckt in a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            current[1].append((words[0].lower(), nodes[:-1], nodes[-1].lower(), parameters))
    return found


def devices(text, instance, cell, nets, kind=HIGH_VOLTAGE):
    """[(path, model, {d, g, s, b})] of every MOS of a kind under an instance of cell whose ports meet these nets."""
    library = subcircuits(text)
    if cell.lower() not in library:
        raise WaveError(f"the netlist has no subcircuit {cell}")
    found = []

    def walk(path, name, nets):
        ports, children = library[name]
        if len(ports) != len(nets):
            raise WaveError(f"{path} connects {len(nets)} nodes to {name}, which has {len(ports)} ports")
        local = dict(zip((port.lower() for port in ports), nets))

        def net(node):
            node = node.lower()
            if node in local:
                return local[node]
            return "0" if node in ("0", "gnd") else f"{path}.{node}"

        for child, nodes, model, _ in children:
            if kind.match(model):
                drain, gate, source, body = (net(node) for node in nodes[:4])
                found.append((f"{path}.{child}", model, {"d": drain, "g": gate, "s": source, "b": body}))
            elif model in library:
                walk(f"{path}.{child}", model, [net(node) for node in nodes])

    walk(instance.lower(), cell.lower(), [net.lower() for net in nets])
    return found


def measures(found, prefix="ox"):
    """ngspice commands for the extremes of each gate-to-terminal voltage, their names, and the nodes to save.

    meas takes no difference of two nodes, so each difference is made a vector first, and dropped
    once measured. Devices that share a gate and a terminal share one difference, named by the first.
    """
    lines, names, nodes, seen = [], [], set(), set()
    for path, _, nets in found:
        for terminal in ("s", "d"):
            gate, other = nets["g"], nets[terminal]
            pair = frozenset((gate, other))
            if gate == other or pair in seen:
                continue
            seen.add(pair)
            nodes |= {gate, other} - {"0"}
            vector = f"{prefix}{len(seen) - 1}"
            lines.append(f"let {vector} = {volts(gate)} - {volts(other)}")
            for extreme in ("max", "min"):
                lines.append(f"meas tran {vector}{extreme} {extreme} {vector}")
                names.append((f"{vector}{extreme}", path))
            lines.append(f"unlet {vector}")
    return lines, names, sorted(nodes)


def volts(node):
    return "0" if node == "0" else f"v({node})"


def worst(values, names):
    """(largest magnitude, device) over the measured extremes; every measure must have a value."""
    best = None
    for name, path in names:
        if name not in values:
            raise WaveError(f"the measure {name} of {path} has no value")
        magnitude = abs(values[name])
        if best is None or magnitude > best[0]:
            best = (magnitude, path)
    if best is None:
        raise WaveError("no gate-oxide measure was made")
    return best
