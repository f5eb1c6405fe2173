"""Flattening of a SPICE deck to find every npn13G2 instance and its nets."""

from pathlib import Path

from mamelo.measure import MeasurementError

GROUND = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _strip_comment(line):
    for marker in (" ;", "$ "):
        if marker in line:
            line = line.split(marker, 1)[0]
    return line


def parse(text):
    """Return (subcircuits, top): subcircuits[name] = (ports, instances) and
    top = instances, where an instance is (name, nodes, model) for X lines."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in _logical_lines(text):
        line = _strip_comment(line).lower()
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"nested .subckt {fields[1]}")
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = (fields[1], ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                raise MeasurementError(f"instance line without a model: {line}")
            instance = (keyword, words[:-1], words[-1])
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise MeasurementError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def npn_instances(text, model="npn13g2"):
    """Every instance of `model` in the flattened deck, as
    (path, collector net, emitter net) with ngspice's hierarchical names."""
    subcircuits, top = parse(text)
    found = []

    def walk(instances, prefix, net_map):
        for name, nodes, target in instances:
            path = prefix + name
            mapped = [net_map.get(node, node if not prefix or node in GROUND else prefix + node)
                      for node in nodes]
            if target == model:
                if len(mapped) < 3:
                    raise MeasurementError(f"{path} has fewer than three nets")
                found.append((path, mapped[0], mapped[2]))
            elif target in subcircuits:
                ports, children = subcircuits[target]
                if len(ports) != len(mapped):
                    raise MeasurementError(
                        f"{path} has {len(mapped)} nets for {len(ports)} ports of {target}")
                walk(children, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    return found


def break_loop(text, subckt, instance, port, name):
    """Netlist text with a loop broken at one port of an instance inside a subcircuit.

    The port moves to a new net (name_drive) and a 0 V source V{name} runs from
    it back to the port's old net, which also gets a current source I{name}
    from ground; both carry no ac until the bench sets it. Returns the text and
    the old net, which is the loop's return node.
    """
    lines = text.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == subckt.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == instance.lower():
            found.append(index)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines of {instance} in .subckt {subckt}, expected one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise MeasurementError(f"{instance} runs over a continuation line")
    fields = lines[index].split()
    nodes = [position for position, field in enumerate(fields[1:], start=1) if "=" not in field][:-1]
    if not 0 <= port < len(nodes):
        raise MeasurementError(f"{instance} has {len(nodes)} nets, no port {port}")
    old = fields[nodes[port]]
    drive = f"{name}_drive"
    fields[nodes[port]] = drive
    lines[index:index + 1] = [" ".join(fields),
                              f"V{name} {drive} {old} dc 0 ac 0",
                              f"I{name} 0 {old} dc 0 ac 0"]
    return "\n".join(lines) + "\n", old


def deck_text(*paths):
    """Concatenated text of the deck files, with a clear error for a missing one."""
    parts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"netlist {path} is missing")
        parts.append(path.read_text())
    return "\n".join(parts)


def voltage_name(net):
    return "0" if net in GROUND else f"v({net})"
