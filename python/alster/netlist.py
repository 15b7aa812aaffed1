import re


class NetlistError(RuntimeError):
    pass


GROUND = {"0", "vss", "gnd"}


def logical_lines(text):
    """Lines of a SPICE netlist with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance(words):
    """Name, nets and cell of an X line; parameters (name=value) follow the cell."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"instance {words[0]} names no cell")
    return words[0].lower(), [net.lower() for net in plain[:-1]], plain[-1].lower()


def subcircuits(text):
    """Each subcircuit's ports and X instances, by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = {"ports": ports, "instances": []}
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and head.startswith("x"):
            found[current]["instances"].append(instance(words))
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def vector(path, net):
    """ngspice's name for a net inside the instance path (top level for an empty path)."""
    if net in GROUND:
        return None
    return ".".join(path + [net])


def devices(cells_text, top_text, cell):
    """Every instance of `cell` reached from the X lines of `top_text`, as (name, terminals),
    each terminal the ngspice node name it sits on (None for ground)."""
    library = subcircuits(cells_text)
    cell = cell.lower()
    top = [instance(line.split()) for line in logical_lines(top_text) if line.lower().startswith("x")]
    found = []

    def walk(instances, path, nets_of):
        for name, nets, kind in instances:
            mapped = [nets_of(net) for net in nets]
            if kind == cell:
                found.append((".".join(path + [name]), mapped))
            elif kind in library:
                ports = library[kind]["ports"]
                if len(ports) != len(nets):
                    raise NetlistError(f"{'.'.join(path + [name])}: {len(nets)} nets for {len(ports)} ports of {kind}")
                binding = dict(zip(ports, mapped))
                inner = path + [name]
                walk(
                    library[kind]["instances"],
                    inner,
                    lambda net, binding=binding, inner=inner: binding[net] if net in binding else vector(inner, net),
                )

    walk(top, [], lambda net: vector([], net))
    return found


def vce_lines(hbts, start):
    """ngspice control lines that echo each HBT's largest Vce after `start` (collector and
    emitter are the first and third terminals of npn13G2)."""
    lines = []
    for number, (name, terminals) in enumerate(hbts):
        collector, emitter = terminals[0], terminals[2]
        if collector is None:
            continue
        difference = f"v({collector})" if emitter is None else f"(v({collector}) - v({emitter}))"
        lines.append(f"let vce{number} = vecmax({difference} * (time ge {start:.4e}))")
        lines.append(f'echo "vce {name} $&vce{number}"')
    return lines


def saved_nodes(hbts):
    nodes = set()
    for _, terminals in hbts:
        for node in (terminals[0], terminals[2]):
            if node is not None:
                nodes.add(f"v({node})")
    return sorted(nodes)


VCE = re.compile(r"(?m)^vce (\S+) (\S+)\s*$")


def largest_vce(log, expected):
    """Largest Vce echoed by vce_lines, with its device, from an ngspice log that must hold
    `expected` readings."""
    readings = VCE.findall(log)
    if len(readings) != expected:
        raise NetlistError(f"{len(readings)} Vce readings for {expected} HBTs")
    values = []
    for name, value in readings:
        try:
            number = float(value)
        except ValueError:
            raise NetlistError(f"Vce of {name} is not a number: {value}") from None
        if number != number:
            raise NetlistError(f"Vce of {name} is not a number")
        values.append((number, name))
    return max(values)
