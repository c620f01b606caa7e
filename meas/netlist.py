"""Flattening of a SPICE netlist down to the kit's MOS devices."""

import os
import re

MOS = {
    "sg13_lv_nmos": "n", "sg13_lv_pmos": "p",
    "sg13_hv_nmos": "n", "sg13_hv_pmos": "p",
}
PASSIVE = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic", "ntap1", "ptap1",
           "dantenna", "dpantenna"}
GROUND = {"0", "gnd", "gnd!"}


class NetlistError(ValueError):
    pass


def _lines(path, seen=None):
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path, encoding="latin-1") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    joined = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation before any line")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)

    result = []
    in_control = False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif lower.startswith(".include") or lower.startswith(".inc "):
            name = line.split(None, 1)[1].strip().strip("'\"")
            name = os.path.expandvars(name)
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            result.extend(_lines(name, seen))
        else:
            result.append(lower)
    return result


def _split(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    depth = 0
    current = ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def parse(paths):
    """Return (subcircuits, top-level instances) from the files, following .include."""
    subcircuits = {}
    top = []
    current = None
    for path in paths:
        for line in _lines(path):
            tokens = _split(line)
            head = tokens[0]
            if head == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (tokens[1], ports, [])
                continue
            if head.startswith(".ends"):
                if current is None:
                    raise NetlistError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
                continue
            if head.startswith("x"):
                plain = [token for token in tokens[1:] if "=" not in token]
                if not plain:
                    raise NetlistError(f"instance without subcircuit: {line}")
                instance = (head, plain[:-1], plain[-1])
                (current[2] if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def devices(paths):
    """Every kit MOS device as (path, polarity, drain, gate, source, bulk, cell), nets as ngspice names them.

    cell is the subcircuit that holds the device, or "" at the top level.
    """
    subcircuits, top = parse(paths)
    found = []

    def walk(instances, prefix, mapping, parent=""):
        for name, nodes, cell in instances:
            nets = [mapping.get(node, node if not prefix else f"{prefix}.{node}") for node in nodes]
            nets = ["0" if net in GROUND else net for net in nets]
            path = f"{prefix}.{name}" if prefix else name
            if cell in MOS:
                if len(nets) != 4:
                    raise NetlistError(f"{path}: a MOS device needs four nets")
                found.append((path, MOS[cell], *nets, parent))
                continue
            if cell in PASSIVE:
                continue
            if cell not in subcircuits:
                raise NetlistError(f"{path}: subcircuit {cell} is not defined")
            ports, body = subcircuits[cell]
            if len(ports) != len(nets):
                raise NetlistError(f"{path}: {len(nets)} nets for {len(ports)} ports of {cell}")
            inner = dict(zip(ports, nets))
            inner.update({node: "0" for node in GROUND})
            walk(body, path, inner, cell)

    walk(top, "", {node: "0" for node in GROUND})
    if not found:
        raise NetlistError("no kit MOS device found")
    return found
