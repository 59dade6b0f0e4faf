# ==============================================================================
# netlist.py   kit HBTs and MOS devices of a hierarchical SPICE netlist
# ==============================================================================
"""Finds every kit HBT and MOS device of a netlist with its nodes as ngspice names them."""

from pathlib import Path

from . import MeasurementError

HBT_MODELS = ("npn13g2",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _logical_lines(path, seen):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"netlist {path} is missing")
    if path.resolve() in seen:
        raise MeasurementError(f"netlist {path} includes itself")
    seen = seen | {path.resolve()}
    lines = []
    for raw in path.read_text(encoding="latin-1").splitlines():
        text = raw.strip()
        for mark in (" ;", "\t;", " $ ", "\t$ "):
            if mark in text:
                text = text.split(mark, 1)[0].rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"netlist {path} starts with a continuation line")
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text)

    expanded = []
    for line in lines:
        lower = line.lower()
        if lower.startswith(".include") or lower.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            expanded.extend(_logical_lines(path.parent / target, seen))
        else:
            expanded.append(line)
    return expanded


def _instance(line):
    text = line.lower()
    while " =" in text or "= " in text:
        text = text.replace(" =", "=").replace("= ", "=")
    tokens = [token for token in text.split() if "=" not in token]
    if len(tokens) < 3:
        raise MeasurementError(f"instance line is garbled: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def read_hierarchy(path):
    """Subcircuits and top-level instances of a netlist (the first line is its title)."""
    lines = _logical_lines(path, frozenset())[1:]
    subcircuits, top, current, in_control = {}, [], None, False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".subckt"):
            tokens = [token for token in lower.split() if "=" not in token]
            if len(tokens) < 2:
                raise MeasurementError(f"subcircuit line is garbled: {line!r}")
            current = (tokens[1], tokens[2:], [])
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise MeasurementError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if lower.startswith("x"):
            (current[2] if current else top).append(_instance(line))
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def devices(path, models, terminals):
    """List of (instance, model, nodes) for every device of the given models, flattened.

    nodes holds the first `terminals` nodes of each device line, as ngspice
    names them from the top of the deck.
    """
    subcircuits, top = read_hierarchy(path)
    found = []

    def expand(instances, mapping, prefix, depth):
        if depth > 20:
            raise MeasurementError("the hierarchy is deeper than 20 levels")
        for name, nodes, model in instances:
            actual = [mapping(node) for node in nodes]
            full = prefix + name
            if model in models:
                if len(actual) < terminals:
                    raise MeasurementError(f"{model} {full} has fewer than {terminals} nodes")
                found.append((full, model, actual[:terminals]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(actual):
                    raise MeasurementError(
                        f"{full} gives {len(actual)} nodes to {model}, which has {len(ports)} ports")
                table = dict(zip(ports, actual))

                def inner(node, table=table, full=full):
                    if node in table:
                        return table[node]
                    if node in ("0", "gnd"):
                        return node
                    return f"{full}.{node}"

                expand(body, inner, full + ".", depth + 1)

    expand(top, lambda node: node, "", 0)
    return found


def hbts(path):
    """List of (instance, collector, base, emitter) for every kit HBT, flattened."""
    found = [(name, *nodes) for name, _, nodes in devices(path, HBT_MODELS, 3)]
    if not found:
        raise MeasurementError(f"netlist {path} holds no kit HBT")
    return found


def mosfets(path):
    """List of (instance, model, drain, gate, source, bulk) for every kit MOS device, flattened."""
    found = [(name, model, *nodes) for name, model, nodes in devices(path, MOS_MODELS, 4)]
    if not found:
        raise MeasurementError(f"netlist {path} holds no kit MOS device")
    return found


def resistors_between(path, cell, first, second, model="rppd"):
    """Instance names of a subcircuit's resistors whose two ends are the given ports.

    The names follow the netlist as simulated, so an extracted cell gives its
    extractor's names (X17 in place of Xrlp).
    """
    subcircuits, _ = read_hierarchy(path)
    if cell not in subcircuits:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    ends = {first.lower(), second.lower()}
    return [name for name, nodes, kind in instances if kind == model and set(nodes[:2]) == ends]
