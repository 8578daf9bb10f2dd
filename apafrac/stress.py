import re

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
# kit elements with no thin-oxide gate between their terminals
PASSIVE = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "npn13g2", "npn13g2l", "npn13g2v",
           "dantenna", "dpantenna", "ptap1", "ntap1")
LIMIT = 1.32  # V, the project's margin on the kit's thin-oxide rating
PAIRS = ("gs", "gd", "ds")
LINE = re.compile(r"^\s*stress_(\d+)\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class StressError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Every .subckt of the text as name -> (ports, body lines), in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise StressError(f"nameless .subckt line: {line}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(line.lower())
    return found


def _instance(words):
    """Nodes and subcircuit of an X line, parameters left out."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise StressError(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def _node(node, prefix, ports):
    if node in ports:
        return ports[node]
    if node in ("0", "gnd"):
        return "0"
    return prefix + node


def flatten(text, instances, depth=12):
    """Thin-oxide transistors under the given X lines as (name, drain, gate, source, bulk).

    text holds the subcircuits (the blocks, their levels and any kit cells they use); the
    nodes come back as ngspice names them after flattening (xmmd.xcell0.a).
    """
    library = subcircuits(text)
    found = []

    def expand(line, prefix, ports, level):
        words = line.lower().split()
        if not words or words[0][0] != "x":
            return
        nodes, cell = _instance(words)
        nodes = [_node(n, prefix, ports) for n in nodes]
        name = prefix + words[0]
        if cell in THIN_OXIDE:
            if len(nodes) != 4:
                raise StressError(f"{name}: a {cell} needs four terminals, has {len(nodes)}")
            found.append((name, *nodes))
            return
        if cell in PASSIVE:
            return
        if cell not in library:
            raise StressError(f"{name}: subcircuit {cell} is not in the netlist")
        if level >= depth:
            raise StressError(f"{name}: hierarchy deeper than {depth}")
        names, body = library[cell]
        if len(names) != len(nodes):
            raise StressError(f"{name}: {cell} has {len(names)} ports, given {len(nodes)}")
        inner = dict(zip(names, nodes))
        for child in body:
            expand(child, name + ".", inner, level + 1)

    for line in instances:
        expand(line, "", {}, 0)
    if not found:
        raise StressError("no thin-oxide transistors under the given instances")
    return found


def _vector(node):
    return "0" if node == "0" else f"v({node})"


def control_lines(devices, start=0.0):
    """Control lines, after the run, that print each device's largest |Vgs|, |Vgd|, |Vds|
    from time start on. ngspice reduces the waveforms itself, so no node is written out."""
    lines = [f"let stress_window = time ge {start:.6g}"]
    for index, (_, drain, gate, source, _) in enumerate(devices):
        d, g, s = (_vector(n) for n in (drain, gate, source))
        lines += [f"let stress_a = vecmax(abs({g}-{s})*stress_window)",
                  f"let stress_b = vecmax(abs({g}-{d})*stress_window)",
                  f"let stress_c = vecmax(abs({d}-{s})*stress_window)",
                  f'echo "stress_{index} = $&stress_a $&stress_b $&stress_c"']
    return lines


def worst(log, devices):
    """Largest terminal voltage in the log's stress lines: (volts, device, pair).

    Every device must have its line, once, with three finite numbers.
    """
    values = {}
    for match in LINE.finditer(log):
        index = int(match.group(1))
        if index in values:
            raise StressError(f"stress line {index} printed twice")
        try:
            values[index] = [float(match.group(k)) for k in (2, 3, 4)]
        except ValueError:
            raise StressError(f"garbled stress line: {match.group(0).strip()}") from None
    missing = [k for k in range(len(devices)) if k not in values]
    if missing:
        raise StressError(f"{len(missing)} of {len(devices)} devices have no stress line "
                          f"(first {devices[missing[0]][0]})")
    extra = sorted(set(values) - set(range(len(devices))))
    if extra:
        raise StressError(f"stress line {extra[0]} names no device")
    best = (-1.0, "", "")
    for index, (name, *_) in enumerate(devices):
        for pair, value in zip(PAIRS, values[index]):
            if not value == value or value in (float("inf"), float("-inf")):
                raise StressError(f"{name} {pair}: non-finite voltage")
            if value > best[0]:
                best = (value, name, pair)
    return best


def report(label, found):
    """The bench's lines for its figure and the device that sets it."""
    volts, name, pair = found
    return [f"# {label}: worst thin-oxide device {name} {pair} {volts:.3f} V "
            f"(|Vgs|, |Vgd| and |Vds| of every transistor, limit {LIMIT} V)"]
