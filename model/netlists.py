import re

from olpf_model import ResultError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ResultError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt_bodies(text):
    """First definition of every subcircuit, as its port list and body lines."""
    bodies = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            lines = []
        elif keyword == ".ends":
            if name is not None and name not in bodies:
                bodies[name] = (ports, lines)
            name = None
        elif name is not None:
            lines.append(line.split(";")[0])
    return bodies


def instance_line(text, instance):
    """Nodes, subcircuit and parameters of one instance line of a cell file."""
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == instance.lower():
            params = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            return plain[:-1], plain[-1], params
    raise ResultError(f"instance {instance} not found")


def hierarchical_nodes(bodies, subckt, prefix):
    """Every node inside an instance of subckt, named as ngspice flattens it (prefix.node)."""
    ports, lines = bodies[subckt]
    nodes = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x"):
            continue
        child = words[-1].lower()
        for node in words[1:-1]:
            if node.lower() not in ports:
                nodes.add(f"{prefix}.{node.lower()}")
        if child in bodies:
            nodes |= hierarchical_nodes(bodies, child, f"{prefix}.{words[0].lower()}")
    return nodes


def extracted_capacitors(bodies, subckt="olpf_core"):
    """Capacitors of the extracted subcircuit as (node, node, farad), from subckt_bodies."""
    _, lines = bodies.get(subckt, ([], []))
    capacitors = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("c"):
            if len(words) < 4:
                raise ResultError(f"cannot read the capacitor line '{line}'")
            capacitors.append((words[1].lower(), words[2].lower(), parse_value(words[3])))
    if not capacitors:
        raise ResultError(f"no capacitors in the extracted {subckt}")
    return capacitors


def extracted_resistors(bodies, subckt="olpf_core"):
    """res_high_po instances of the extracted subcircuit as (node, node), from subckt_bodies."""
    _, lines = bodies.get(subckt, ([], []))
    return [(words[1].lower(), words[2].lower()) for words in map(str.split, lines)
            if any("res_high_po" in word for word in words)]
