"""The DCO's netlist read as text: its nodes, its ring, and an open copy with every internal node a port.

The model bench kicks the ring's nodes (ISF) and holds every node of the DCO at a phase of its cycle (.noise),
so it needs the internal nodes. It reads them from the fiel_dco subcircuit the run is given, never from names
written here: the ring is found by its connections. fiel_dco (spice/fiel_dco.spice) only joins its two leaves,
fiel_dco_head and fiel_dco_core, which the run is given ($SIGNOFF_NETLIST: the schematics, or the core's extracted
netlist); the Python benches simulate it as one flat subcircuit of the same devices (flat_dco), so that its nodes
keep one level under the instance (xdco.hg, xdco.a1) whatever the leaves are.
- ring nodes: starting from the ports outp and outn, every drain of a MOS device whose gate is a ring node
  (drain != source: the MOS-gate capacitors of the fine bank are left out);
- vr: the source (and bulk) of the PMOS devices whose drains are ring nodes; the head: the PMOS whose drain is vr;
  the head's gate: ibias itself, or the node of a filter between the diode and the head.
"""
import re
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subckt_text(cells, name="fiel_dco"):
    """The .subckt NAME ... .ends block from the first of the cell files that holds it (continuations joined)."""
    for path in cells:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
        start = next((i for i, l in enumerate(joined) if re.match(rf"\s*\.subckt\s+{name}\s", l, re.I)), None)
        if start is None:
            continue
        end = next(i for i in range(start, len(joined)) if re.match(r"\s*\.ends", joined[i], re.I))
        return joined[start:end + 1]
    raise RuntimeError(f"no subcircuit {name} in {', '.join(str(p) for p in cells)}")


def element_codes(block):
    """The element lines of a subcircuit block, comments ('*', ';', '$') and dot lines left out."""
    codes = (line.split(";")[0].split("$")[0].strip() for line in block[1:-1])
    return [code for code in codes if code and code[0] not in "*."]


def element_nodes(code):
    """The node words of one element line (parameters left out): an X line's words before its subcircuit or
    model, an M line's four, a C, R or L line's two (the words after them are values)."""
    words = code.split()
    plain = [w for w in words[1:] if "=" not in w]
    kind = words[0][0].lower()
    if kind == "x":
        return plain[:-1]
    if kind == "m":
        return plain[:4]
    if kind in "crl":
        return plain[:2]
    raise RuntimeError(f"an element whose nodes cannot be read: {code}")


def devices(block):
    """[(instance, [nodes], model), ...] of the X, C, R, M lines of a subcircuit block."""
    out = []
    for code in element_codes(block):
        words = code.split()
        kind = words[0][0].lower()
        if kind in "xcrm":
            nodes = element_nodes(code)
            plain = [w for w in words[1:] if "=" not in w]
            out.append((words[0], nodes, plain[len(nodes)] if kind in "xm" else None))
    return out


def ports(block):
    return [w for w in block[0].split()[2:] if "=" not in w]


def topology(block):
    """ring nodes (in the order found), vr, the head's instance, every internal node, the MOS devices."""
    devs = devices(block)
    # a MOS's channel is symmetric and an extracted netlist lists its two ends in either order: the end on the
    # device's bulk is taken as its source (the ring's PMOS sit on vr, its NMOS and switches on vss)
    mos = []
    for inst, nodes, model in devs:
        if model and model.lower() in MOS:
            d, g, s, b = nodes
            mos.append((inst, [s, g, d, b] if d == b != s else [d, g, s, b], model))
    ring = ["outp", "outn"]
    grew = True
    while grew:
        grew = False
        for inst, (d, g, s, b), model in mos:
            if g in ring and d != s and d not in ring:
                ring.append(d)
                grew = True
    p_sources = {s for inst, (d, g, s, b), model in mos if d in ring and model.lower() == "sg13_lv_pmos"}
    if len(p_sources) != 1:
        raise RuntimeError(f"fiel_dco: the ring's PMOS sources are {sorted(p_sources)}, one rail expected")
    vr = p_sources.pop()
    heads = [inst for inst, (d, g, s, b), model in mos if d == vr and model.lower() == "sg13_lv_pmos"]
    head_gates = sorted({g for inst, (d, g, s, b), model in mos if inst in heads})
    port_list = ports(block)
    internal = sorted({n for _, nodes, _ in devs for n in nodes} - set(port_list) - {"0"})
    if len(ring) < 6 or len(ring) % 2:
        raise RuntimeError(f"fiel_dco: ring nodes {ring} (an even number of at least 6 expected)")
    return dict(ring=ring, vr=vr, heads=heads, head_gates=head_gates, internal=internal, ports=port_list, mos=mos,
                devices=devs)


def open_subckt(block, name="fiel_dco_open"):
    """The block renamed, with every internal node appended to its ports (same devices, same order)."""
    topo = topology(block)
    head = block[0].split()
    params = [w for w in head[2:] if "=" in w]
    first = " ".join([".subckt", name] + topo["ports"] + topo["internal"] + params)
    return [first] + block[1:-1] + [f".ends {name}"], topo


def flat_dco(cells, parent, name="fiel_dco"):
    """The subcircuit NAME of the file parent, whose every line is an instance of a leaf that cells hold, as one
    flat subcircuit of the leaves' elements: each leaf's ports replaced by the parent's nets, its inner nodes and
    its elements keeping their own names. Two leaves that share an inner node or an element name would short or
    clash here: that raises. Returns the block's lines (.subckt ... .ends)."""
    block = subckt_text([parent], name)
    codes = element_codes(block)
    seen_nodes = set(ports(block)) | {n for code in codes if code[0].lower() == "x" for n in element_nodes(code)}
    lines, seen_names = [block[0]], set()
    for code in codes:
        words = code.split()
        if words[0][0].lower() != "x":
            raise RuntimeError(f"{parent}: {name} holds more than its leaves' instances: {code}")
        nets, leaf = element_nodes(code), words[-1]
        child = subckt_text(cells, leaf)
        pins = ports(child)
        if len(pins) != len(nets):
            raise RuntimeError(f"{parent}: {words[0]} gives {len(nets)} nets to {leaf}'s {len(pins)} ports")
        net_of = dict(zip(pins, nets))
        inner = set()
        lines.append(f"* {words[0]}: {leaf}")
        for child_code in element_codes(child):
            head, *rest = child_code.split()
            if head.lower() in seen_names:
                raise RuntimeError(f"fiel_dco: the element {head} is in two of its leaves")
            seen_names.add(head.lower())
            nodes = element_nodes(child_code)
            inner |= {n for n in nodes if n not in net_of and n != "0"}
            mapped = [net_of.get(w, w) if i < len(nodes) else w for i, w in enumerate(rest)]
            lines.append(" ".join([head] + mapped))
        clash = inner & seen_nodes
        if clash:
            raise RuntimeError(f"fiel_dco: {leaf}'s inner nodes {sorted(clash)} are also nodes of another leaf")
        seen_nodes |= inner
    return lines + [block[-1]]


def write_flat_dco(cells, parent, path):
    """flat_dco written to path (a simulation view of the run's own leaves, made in its work folder)."""
    Path(path).write_text("* fiel_dco as one flat subcircuit of its leaves' elements (fiel/model/ring.py, flat_dco),\n"
                          "* written for this run from spice/fiel_dco.spice and the leaves it was given\n"
                          + "\n".join(flat_dco(cells, parent)) + "\n")
    return Path(path)


def internal_nodes(cells, name):
    """Every node of a subcircuit's devices that is not one of its ports (nor ground)."""
    block = subckt_text(cells, name)
    return sorted({n for _, nodes, _ in devices(block) for n in nodes} - set(ports(block)) - {"0"})
