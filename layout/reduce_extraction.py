"""Reduce Magic's flat, capacitance-only extraction of a drawn block to a netlist that
simulates at the schematic's cost, and write it into build/.

    python3 layout/reduce_extraction.py build/extracted/bg_core.spice -o build/reduced/bg_core.spice \
        --separate-on vb --schematic cells/bg_core.spice --carry selft

Input: the netlist that `signoff extract signoff/bg_core.toml bg_core` writes (one .subckt,
device lines X..., capacitors C..., and Rfloat resistors that hold floating nets). Five steps,
each printed with what it merged, moved or set:

(d) Devices whose every terminal is on the ground net (vss) are dropped: the dummies. They
    carry no current and hold no node of their own.
(a) Parallel devices, equal in model, parameters and every terminal (in order), become one
    instance with m = their count, but those with a terminal on a net named by --separate-on.
    Exact at a corner without mismatch: the extraction gives wires no resistance, so parallel
    units on the same nets see the same voltages, and the kit's subcircuits scale every current
    and charge by m (ngspice's gmin is the exception: one instance with m carries one device's
    gmin across its junctions, where separate instances carry one each). Not exact for
    mismatch: copies made with m share ONE mismatch draw, where the drawn units each draw their
    own, and the kit draws each npn13G2 instance's emitter area with 10% sigma whatever its Nx.
    The models configurations draw mismatch samples of the whole circuit (the locked row
    comp_offset: 10 samples at three corners), so the pair's units, Q1 and Q2, whose bases are
    VB, stay separate instances (--separate-on vb): merged with m, one sample at fast (seed 8)
    settled with VREF at 0.887 V, where the same draw with the units separate gave 1.018 V and
    Magic's full extraction 1.006 V (design note 76). The cut-off copies (the balance and
    replica sets) are merged: their draw moves only their leakage, and with them separate the
    CI run took 178.1 of its 180 CPU-minutes. The rows whose figure is the core's own mismatch
    (trip_spread, make trip-mismatch) simulate Magic's full extraction
    (signoff/witness_therm_full_core.toml, signoff/trip_mismatch/).
(b) Couplings under the threshold (1 fF) are grounded on both sides: C between a and b becomes
    C from a to vss and C from b to vss, so each node keeps its whole capacitance; a coupling of
    exactly the threshold is kept. Parallel capacitors are then summed.
(c) Each resistor segment's series units (rhigh units whose shared node touches nothing but
    the two of them and capacitors, and is not a port) become one resistor of their summed
    length; each inner node's capacitance is split in halves to the segment's two ends (a
    coupling between two inner nodes is split at both sides; a share that lands on one node
    from both sides is grounded on both sides, as in (b)). The kit's rhigh gives each unit a
    head (end) resistance, rzspec / w, which a resistor of the summed length would hold only
    once: the merged resistor gets rzspec = the units' sum, so its resistance is the chain's
    at every corner and temperature (the body and the heads share tc1 and tc2, and rzspec
    has no corner; the chain against the merged resistor in ngspice: equal within 1e-10 at
    typ, bcs and wcs, 0 and 125 C). The units' default rzspec is read from the kit's model
    (resistors_mod.lib). What stays inexact: the body's voltage dependence, taken over the
    whole segment's ends instead of unit by unit, and the inner nodes' capacitance, lumped
    at the ends; the reduction's rows (reduction_vref, reduction_trip) bound both.

(e) Settings that the schematic gives and Magic can't extract, because they are no geometry:
    with --schematic, each parameter named by --carry (selft) that every instance of a model in
    the schematic sets to one value is set on that model's devices here. cells/bg_core.spice
    gives every npn13G2 selft=0 (the kit's self-heating network stalls at zero current and in
    the cold; at tens of nA the devices heat by well under 1 mK); with the kit's default
    selft=1 the stability bench's operating point at 125 C, res wcs with hbt bcs, failed to
    converge ('temperature limiting function received NaN', design note 76). Instances of one
    model that set it to different values stop the script.

The sum over nodes of each node's capacitance (a coupling counted at both its ends) is the same
before and after; the script checks it and prints it. Any line it does not understand stops it
with an error and no output.
"""
import argparse
import collections
import os
import re
import sys

KIT_RESISTORS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)


class NetlistError(Exception):
    """A line or a structure the reduction does not understand."""


def value(text):
    """A SPICE number with an optional scale suffix ('1.5e-15', '61u', '2meg')."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIX.get(suffix, 1.0)


def fmt(number):
    return f"{number:.6g}"


class Device:
    """A subcircuit instance: X<name> nodes... model key=value..."""

    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, list(nodes), model, dict(params)

    @property
    def m(self):
        return value(self.params.get("m", "1"))

    def line(self):
        params = " ".join(f"{k}={v}" for k, v in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}".rstrip()


class Netlist:
    def __init__(self, name, ports, devices, caps, others, comments):
        self.name, self.ports = name, list(ports)
        self.devices = devices          # list of Device
        self.caps = caps                # list of [name, a, b, farads]
        self.others = others            # R lines kept as they are (Rfloat on floating nets)
        self.comments = comments


def joined_lines(text):
    """The text's lines with each '+' continuation joined to the line before it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse(text):
    """Reads one .subckt; fails on anything it does not understand."""
    lines = joined_lines(text)
    name, ports, devices, caps, others, comments = None, [], [], [], [], []
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*"):
            comments.append(line)
            continue
        if ended:
            raise NetlistError(f"line {number}: text after .ends: {line!r}")
        if head == ".subckt":
            if name is not None or len(words) < 3:
                raise NetlistError(f"line {number}: a second or empty .subckt: {line!r}")
            name, ports = words[1], words[2:]
            continue
        if name is None:
            raise NetlistError(f"line {number}: element outside a .subckt: {line!r}")
        if head == ".ends":
            ended = True
            continue
        if head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if len(plain) < 3 or words[1:len(plain) + 1] != plain:
                raise NetlistError(f"line {number}: a device needs nodes, a model, then key=value: {line!r}")
            kv = []
            for p in params:
                key, _, val = p.partition("=")
                if not key or not val:
                    raise NetlistError(f"line {number}: parameter {p!r}")
                if key.lower() in ("m", "l", "w"):
                    value(val)
                kv.append((key.lower(), val))
            devices.append(Device(words[0], plain[:-1], plain[-1].lower(), kv))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor is C name a b value: {line!r}")
            caps.append([words[0], words[1], words[2], value(words[3])])
        elif head.startswith("r"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a resistor is R name a b value: {line!r}")
            value(words[3])
            others.append(line.strip())
        else:
            raise NetlistError(f"line {number}: not understood: {line!r}")
    if name is None or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    return Netlist(name, ports, devices, caps, others, comments)


def node_capacitance(caps, ground):
    """Each node's whole capacitance (a coupling counted at both ends), ground left out."""
    total = collections.Counter()
    for _, a, b, c in caps:
        for node in (a, b):
            if node not in (ground, "0"):
                total[node] += c
    return total


def drop_grounded(net, ground, log):
    kept = [d for d in net.devices if any(n != ground for n in d.nodes)]
    dropped = len(net.devices) - len(kept)
    by_model = collections.Counter(d.model for d in net.devices if d not in kept)
    log.append(f"(d) dropped {dropped} devices with every terminal on {ground}: "
               + (", ".join(f"{n} {m}" for m, n in sorted(by_model.items())) or "none"))
    net.devices = kept


def merge_parallel(net, log, separate=()):
    """Parallel devices, equal in model, parameters and terminals, become one with m; those
    with a terminal on a net in `separate` stay separate instances (each its own mismatch draw)."""
    groups = collections.OrderedDict()
    kept = collections.Counter()
    for d in net.devices:
        params = tuple(sorted((k, v) for k, v in d.params.items() if k != "m"))
        alone = any(n in separate for n in d.nodes)
        key = (d.model, id(d)) if alone else (d.model, tuple(d.nodes), params)
        kept[d.model] += alone
        groups.setdefault(key, []).append(d)
    merged, notes = [], []
    for group in groups.values():
        first = group[0]
        if len(group) > 1:
            m = sum(d.m for d in group)
            first.params["m"] = fmt(m)
            notes.append(f"{len(group)} {first.model} on ({' '.join(first.nodes)}) -> {first.name} m={fmt(m)}")
        merged.append(first)
    log.append(f"(a) merged {len(net.devices)} devices into {len(merged)}"
               + "".join(f"; {n} {m} on {', '.join(separate)} kept as separate instances"
                         for m, n in sorted(kept.items()) if n)
               + "".join(f"\n    {n}" for n in notes))
    net.devices = merged


def ground_couplings(net, ground, threshold, log):
    caps, moved, count = [], 0.0, 0
    for name, a, b, c in net.caps:
        if a not in (ground, "0") and b not in (ground, "0") and c < threshold:
            caps += [[name + "_a", a, ground, c], [name + "_b", b, ground, c]]
            moved += c
            count += 1
        else:
            caps.append([name, a, b, c])
    log.append(f"(b) grounded {count} couplings under {threshold * 1e15:g} fF on both sides "
               f"({moved * 1e15:.2f} fF of coupling, now {2 * moved * 1e15:.2f} fF to {ground})")
    net.caps = caps


def kit_default(library, subckt, param):
    """The default of a parameter that a subcircuit of the kit's model library declares."""
    try:
        with open(library) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's {library}: {error.strerror}") from None
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text)
    found = body and re.search(rf"(?i)(?:^|[\s+]){re.escape(param)}\s*=\s*(\S+)", body.group(0))
    if not found:
        raise NetlistError(f"{library}: no {param} in subcircuit {subckt}")
    return value(found.group(1))


def merge_series(net, ground, resistor, log, heads=None):
    """Chains of `resistor` units joined at inner nodes become one unit of summed length;
    heads = (parameter, the kit's default): the merged unit's head parameter is the units' sum."""
    touches = collections.defaultdict(list)     # node -> [(device, terminal index)]
    for d in net.devices:
        for i, n in enumerate(d.nodes):
            touches[n].append((d, i))
    for line in net.others:
        for n in line.split()[1:3]:
            touches[n].append((None, -1))
    ports = set(net.ports) | {ground, "0"}

    def same_kind(d1, d2):
        # equal but for the length, straight (a bent unit's length is not the sum's share) and
        # on the same body node
        keep = lambda d: tuple(sorted((k, v) for k, v in d.params.items() if k != "l"))
        straight = all(value(d.params.get("b", "0")) == 0 for d in (d1, d2))
        return (d1.model == d2.model == resistor and keep(d1) == keep(d2) and straight
                and d1.nodes[2] == d2.nodes[2])

    inner = set()
    for n, items in touches.items():
        if n in ports or len(items) != 2:
            continue
        (d1, i1), (d2, i2) = items
        if d1 is None or d2 is None or d1 is d2 or i1 > 1 or i2 > 1 or not same_kind(d1, d2):
            continue
        inner.add(n)

    seen, chains = set(), []
    for d in net.devices:
        if d.model != resistor or id(d) in seen or d.nodes[0] == d.nodes[1]:
            continue
        # walk to one end of the chain, then along it to the other
        chain, node = [d], d.nodes[0]
        while node in inner:
            other = next(x for x, _ in touches[node] if x is not chain[-1])
            if other is d:
                raise NetlistError(f"a ring of {resistor} units through {node}")
            chain.append(other)
            node = next(n for n in other.nodes[:2] if n != node)
        start, order, last = node, [chain[-1]], chain[-1]
        node = next(n for n in last.nodes[:2] if n != start)
        inner_nodes = []
        while node in inner:
            inner_nodes.append(node)
            last = next(x for x, _ in touches[node] if x is not last)
            order.append(last)
            node = next(n for n in last.nodes[:2] if n != node)
        for x in order:
            seen.add(id(x))
        chains.append((start, node, order, inner_nodes))

    share, devices, notes = {}, [], []
    merged_ids = set()
    for start, end, order, inner_nodes in chains:
        if len(order) == 1:
            continue
        first = order[0]
        missing = [x.name for x in order if "l" not in x.params]
        if missing:
            raise NetlistError(f"{resistor} units without a length l: {', '.join(missing)}")
        length = sum(value(x.params["l"]) for x in order)
        unit = Device(first.name, [start, end, first.nodes[2]], first.model, first.params)
        unit.params["l"] = f"{fmt(length * 1e6)}u"
        if heads:
            name, default = heads
            unit.params[name] = fmt(sum(value(x.params.get(name, fmt(default))) for x in order))
        devices.append((first, unit))
        merged_ids.update(id(x) for x in order)
        for n in inner_nodes:
            share[n] = ((start, 0.5), (end, 0.5))
        notes.append(f"{len(order)} units {start} .. {end} -> {first.name} l={unit.params['l']}"
                     + (f" {heads[0]}={unit.params[heads[0]]}" if heads else ""))
    replaced = {id(first): unit for first, unit in devices}
    net.devices = [replaced.get(id(d), d) for d in net.devices
                   if id(d) in replaced or id(d) not in merged_ids]

    caps, moved, shorted = [], 0.0, 0.0
    for name, a, b, c in net.caps:
        sa = share.get(a, ((a, 1.0),))
        sb = share.get(b, ((b, 1.0),))
        if len(sa) == 1 and len(sb) == 1:
            caps.append([name, a, b, c])
            continue
        moved += c
        k = 0
        for na, wa in sa:
            for nb, wb in sb:
                part = c * wa * wb
                gnd_a, gnd_b = na in (ground, "0"), nb in (ground, "0")
                # a share put onto an end on vss: the node's capacitance that vss now holds
                shorted += part * ((gnd_a and a not in (ground, "0")) + (gnd_b and b not in (ground, "0")))
                if gnd_a and gnd_b:
                    continue
                if na == nb:
                    caps += [[f"{name}_{k}", na, ground, part], [f"{name}_{k + 1}", na, ground, part]]
                    k += 2
                else:
                    caps.append([f"{name}_{k}", na, nb, part])
                    k += 1
    net.caps = caps
    net.shorted = shorted
    log.append(f"(c) merged {sum(len(o) for _, _, o, _ in chains if len(o) > 1)} {resistor} units "
               f"into {len(devices)} resistors; {len(share)} inner nodes' capacitance "
               f"({moved * 1e15:.2f} fF) split to the segments' ends, of it {shorted * 1e15:.2f} fF "
               f"onto an end on {ground}"
               + "".join(f"\n    {n}" for n in notes))


def sum_parallel_caps(net, ground, log):
    total = collections.OrderedDict()
    for name, a, b, c in net.caps:
        if a == b:
            raise NetlistError(f"capacitor {name} has both ends on {a}")
        key = tuple(sorted((a, b)))
        if key in total:
            total[key][3] += c
        else:
            total[key] = [name, a, b, c]
    before = len(net.caps)
    net.caps = list(total.values())
    log.append(f"capacitors in parallel summed: {before} -> {len(net.caps)}")


def schematic_settings(text, names):
    """{model: {name: value}} for each parameter in `names` that every instance of the model in
    the schematic's text sets to one value; instances that disagree fail."""
    found, counts = collections.defaultdict(dict), collections.Counter()
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if not plain:
            continue
        model = plain[-1].lower()
        counts[model] += 1
        params = dict((k.lower(), v) for k, _, v in (w.partition("=") for w in words if "=" in w))
        for name in names:
            if name in params:
                seen = found[model].setdefault(name, set())
                seen.add(params[name])
    settings = {}
    for model, by_name in found.items():
        for name, values in by_name.items():
            if len(values) != 1:
                raise NetlistError(f"the schematic's {model} instances set {name} to {sorted(values)}")
            settings.setdefault(model, {})[name] = values.pop()
    return settings, counts


def carry_settings(net, settings, log):
    notes = []
    for model, params in settings.items():
        devices = [d for d in net.devices if d.model == model]
        for d in devices:
            d.params.update(params)
        if devices:
            notes.append(f"{' '.join(f'{k}={v}' for k, v in params.items())} on {len(devices)} {model}")
    log.append("(e) the schematic's settings: " + ("; ".join(notes) or "none"))


def reduce(net, ground="vss", threshold=1e-15, resistor="rhigh", heads=None, settings=None,
           separate=()):
    """Applies (d), (a), (b), (c) and (e) in that order; returns the log lines. heads:
    (parameter, the kit's default) of the resistor's head resistance, summed over merged units;
    settings: {model: {parameter: value}} from the schematic (schematic_settings)."""
    if ground not in net.ports:
        raise NetlistError(f"the ground net {ground!r} is not a port of {net.name}")
    log = []
    before = node_capacitance(net.caps, ground)
    drop_grounded(net, ground, log)
    merge_parallel(net, log, separate)
    ground_couplings(net, ground, threshold, log)
    merge_series(net, ground, resistor, log, heads)
    sum_parallel_caps(net, ground, log)
    if settings:
        carry_settings(net, settings, log)
    after = node_capacitance(net.caps, ground)
    total_before, total_after = sum(before.values()), sum(after.values())
    total_after += net.shorted
    if abs(total_after - total_before) > 1e-9 * max(total_before, 1e-18):
        raise NetlistError(f"capacitance not kept: {total_before:.6g} F before, {total_after:.6g} F after")
    log.append(f"nodes' capacitance in all (a coupling counted at both ends): {total_before * 1e15:.2f} fF "
               f"before, {total_after * 1e15:.2f} fF after (with the share on {ground}); capacitors' sum {sum(c[3] for c in net.caps) * 1e15:.2f} fF")
    return log


def write(net, source, log):
    out = [f"* {net.name}, Magic's extraction reduced by layout/reduce_extraction.py from {source}",
           "* (generated: do not edit; the steps and their effect below)"]
    out += ["* " + line for entry in log for line in entry.splitlines()]
    out.append(f".subckt {net.name} {' '.join(net.ports)}")
    out += [d.line() for d in net.devices]
    out += [f"C{i} {a} {b} {fmt(c)}" for i, (_, a, b, c) in enumerate(net.caps)]
    out += net.others
    out.append(f".ends {net.name}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's extraction (signoff extract)")
    parser.add_argument("-o", "--out", required=True, help="the reduced netlist to write")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--threshold-ff", type=float, default=1.0,
                        help="couplings under this are grounded (fF)")
    parser.add_argument("--kit-resistors", default=KIT_RESISTORS,
                        help="the kit's resistor models, for rhigh's default rzspec")
    parser.add_argument("--separate-on", action="append", default=[],
                        help="a net whose devices stay separate instances (vb: the pair's units)")
    parser.add_argument("--schematic", help="the cell's schematic, for the settings of --carry")
    parser.add_argument("--carry", action="append", default=[],
                        help="a parameter that the schematic sets and the extraction lacks (selft)")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            net = parse(handle.read())
        heads = ("rzspec", kit_default(args.kit_resistors, "rhigh", "rzspec"))
        settings = None
        if args.carry:
            if not args.schematic:
                raise NetlistError("--carry needs --schematic")
            with open(args.schematic) as handle:
                settings, _ = schematic_settings(handle.read(), [c.lower() for c in args.carry])
            if not settings:
                raise NetlistError(f"{args.schematic} sets none of {', '.join(args.carry)}")
        log = reduce(net, args.ground, args.threshold_ff * 1e-15, heads=heads, settings=settings,
                     separate=tuple(args.separate_on))
    except (OSError, NetlistError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    text = write(net, args.extracted, log)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print("\n".join(log))
    print(f"wrote {args.out}: {len(net.devices)} devices, {len(net.caps)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
