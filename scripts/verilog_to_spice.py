#!/usr/bin/env python3
"""Gate-level Verilog of kit standard cells -> one SPICE subcircuit of those cells.

Reads the flat structural netlist that yosys writes (write_verilog -noattr -noexpr): one
module, port and wire declarations, and cell instances with named connections. Each
instance becomes an X line with its nets in the order of the kit's .subckt line for that
cell, the cell's VDD and VSS tied to the given supply and ground. Anything else is an
error: an unknown cell, a pin the cell does not have, a missing input, a constant or an
expression on a pin (ties must be tie cells), an assign (an alias of two nets), or a line
that cannot be read.

Net names: a bit of a bus port, tr[4], becomes tr4 (the subcircuit's port names); a bit of
an inner bus, cyc[3], becomes cyc_3; an escaped name keeps its letters and digits with _
for the rest, and a name that starts with a digit or _ gets an n in front (_003_ -> n_003_). An output pin left open becomes a net of its own, nc_<instance>_<pin>.
"""

import argparse
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")

_IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_NETREF = re.compile(r"^\s*(" + _IDENT + r")\s*(?:\[\s*(\d+)\s*\])?\s*$")
_DECL = re.compile(r"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?(" + _IDENT + r")\s*$")
_INST = re.compile(r"^(" + _IDENT + r")\s+(" + _IDENT + r")\s*\((.*)\)$", re.S)
_CONN = re.compile(r"^\.(" + _IDENT + r")\s*\((.*)\)$", re.S)


class NetlistError(ValueError):
    """The netlist cannot be turned into SPICE faithfully."""


def read_cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library: {cell: [pins]}."""
    cells = {}
    lines = spice_text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            # continuation lines start with '+'
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
        i += 1
    if not cells:
        raise NetlistError("no .subckt found in the cell library")
    return cells


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def _clean(name):
    """A SPICE-safe name: letters, digits and _, never starting with a digit or _."""
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[:1].isalpha() else "n" + name


def parse_verilog(text, top=None):
    """The one module of a flat gate netlist: (name, ports, buses, instances).

    ports: [(direction, name, msb, lsb or None)] in declaration order;
    buses: {name: (msb, lsb)} for every declared vector;
    instances: [(cell, instance, {pin: (net, bit or None)})].
    """
    text = _strip_comments(text)
    m = re.search(r"\bmodule\s+(" + _IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise NetlistError("no module ... endmodule found")
    name, body = m.group(1), m.group(3)
    if top is not None and name != top:
        raise NetlistError(f"module {name} found, {top} expected")
    if re.search(r"\bmodule\b", text[m.end():]):
        raise NetlistError("more than one module: flatten the netlist first")
    ports, buses, instances = [], {}, []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        if stmt.startswith("assign "):
            raise NetlistError(f"assign is not supported (alias of nets): {stmt}")
        d = _DECL.match(stmt)
        if d:
            kind, msb, lsb, net = d.groups()
            if msb is not None:
                buses[net] = (int(msb), int(lsb))
            if kind != "wire":
                ports.append((kind, net, None if msb is None else int(msb),
                              None if lsb is None else int(lsb)))
            continue
        if re.match(r"^(input|output|inout|wire|reg)\b", stmt):
            raise NetlistError(f"cannot read declaration: {stmt}")
        inst = _INST.match(stmt)
        if not inst:
            raise NetlistError(f"cannot read statement: {stmt}")
        cell, iname, conns = inst.groups()
        pins = {}
        conns = conns.strip()
        if conns:
            for part in _split_top(conns):
                c = _CONN.match(part.strip())
                if not c:
                    raise NetlistError(f"{iname}: cannot read connection {part.strip()!r}")
                pin, expr = c.group(1), c.group(2).strip()
                if pin in pins:
                    raise NetlistError(f"{iname}: pin {pin} connected twice")
                if expr == "":
                    continue  # explicitly open
                r = _NETREF.match(expr)
                if not r:
                    raise NetlistError(f"{iname}.{pin}: constant or expression {expr!r} "
                                       "(use tie cells and single nets)")
                pins[pin] = (r.group(1), None if r.group(2) is None else int(r.group(2)))
        instances.append((cell, iname, pins))
    return name, ports, buses, instances


def _split_top(s):
    """Split on commas outside parentheses."""
    parts, depth, cur = [], 0, []
    for ch in s:
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced parentheses in {s!r}")
        if ch == "," and depth == 0:
            parts.append("".join(cur))
            cur = []
        else:
            cur.append(ch)
    if depth != 0:
        raise NetlistError(f"unbalanced parentheses in {s!r}")
    parts.append("".join(cur))
    return parts


def convert(verilog_text, cell_pins, ports, subckt, supply="vddl", ground="vss",
            top=None, source=None, inputs_of=None):
    """SPICE lines of the subcircuit. ports: the subcircuit's signal ports in order."""
    name, vports, buses, instances = parse_verilog(verilog_text, top)
    port_names = {p[1] for p in vports}

    def spice_net(net, bit):
        if net.startswith("\\") or bit is None:
            if bit is None and net in buses:
                raise NetlistError(f"whole bus {net} on a single pin")
            base = _clean(net) if bit is None else _clean(net) + f"_{bit}"
            return base
        if net not in buses:
            raise NetlistError(f"{net}[{bit}]: {net} is not a declared vector")
        msb, lsb = buses[net]
        if not (min(msb, lsb) <= bit <= max(msb, lsb)):
            raise NetlistError(f"{net}[{bit}] out of its range [{msb}:{lsb}]")
        return f"{_clean(net)}{bit}" if net in port_names else f"{_clean(net)}_{bit}"

    # The subcircuit's ports must be exactly the module's port bits.
    bits = []
    for _, pname, msb, lsb in vports:
        if msb is None:
            bits.append(_clean(pname))
        else:
            step = -1 if msb >= lsb else 1
            bits += [f"{_clean(pname)}{b}" for b in range(msb, lsb + step, step)]
    if sorted(bits) != sorted(ports):
        raise NetlistError(f"ports differ: netlist {sorted(bits)}, asked {sorted(ports)}")

    out = []
    out.append(f"* {subckt}: GENERATED by scripts/verilog_to_spice.py, do not edit.")
    if source:
        out.append(f"* From {source}.")
    out.append(f"* {len(instances)} kit standard-cell instances; VDD = {supply}, VSS = {ground}.")
    out.append(f".subckt {subckt} {' '.join(ports)} {supply} {ground}")
    seen = {}
    for cell, iname, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"{iname}: unknown cell {cell}")
        order = cell_pins[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"{iname}: cell {cell} has no signal pin {pin}")
        inst = "X" + _clean(iname)
        if inst in seen:
            raise NetlistError(f"instance name {inst} twice")
        seen[inst] = True
        nets = []
        for pin in order:
            if pin == "VDD":
                nets.append(supply)
            elif pin == "VSS":
                nets.append(ground)
            elif pin in pins:
                nets.append(spice_net(*pins[pin]))
            elif inputs_of is not None and pin in inputs_of.get(cell, ()):
                raise NetlistError(f"{iname}: input {pin} of {cell} not connected")
            else:
                nets.append(f"nc_{_clean(iname)}_{pin}")
        out.append(f"{inst} {' '.join(nets)} {cell}")
    out.append(f".ends {subckt}")
    return out


def read_cell_inputs(verilog_models_text):
    """Input pins of each cell from the kit's Verilog models: {cell: {pins}}."""
    res = {}
    text = _strip_comments(verilog_models_text)
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        ins = set()
        for d in re.finditer(r"\binput\s+([^;]+);", m.group(3)):
            ins |= {w.strip() for w in d.group(1).split(",") if w.strip()}
        res[m.group(1)] = ins
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("--cells", required=True, help="SPICE library of the cells (.subckt pin orders)")
    ap.add_argument("--models", help="Verilog models of the cells: refuse open inputs")
    ap.add_argument("--top")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--ports", required=True, help="signal ports of the subcircuit, in order")
    ap.add_argument("--supply", default="vddl")
    ap.add_argument("--ground", default="vss")
    ap.add_argument("--source", help="what the netlist was made from, for the header")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.cells) as f:
            cell_pins = read_cell_pins(f.read())
        inputs_of = None
        if a.models:
            with open(a.models) as f:
                inputs_of = read_cell_inputs(f.read())
        with open(a.verilog) as f:
            lines = convert(f.read(), cell_pins, a.ports.split(), a.subckt, a.supply,
                            a.ground, a.top, a.source, inputs_of)
    except (NetlistError, OSError) as e:
        print(f"verilog_to_spice: error: {e}", file=sys.stderr)
        return 1
    with open(a.output, "w") as f:
        f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
