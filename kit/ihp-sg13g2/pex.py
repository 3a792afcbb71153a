import argparse
import math
import os
import re
import subprocess
import sys
import time

import klayout.db as db
import klayout.pex as kpx

# PROCESS

# Metal stack of SG13G2: GDS layer, sheet resistance in ohm per square (process
# specification 2.13, target values)
METALS = {
    "Metal1": ((8, 0), 0.110),
    "Metal2": ((10, 0), 0.088),
    "Metal3": ((30, 0), 0.088),
    "Metal4": ((50, 0), 0.088),
    "Metal5": ((67, 0), 0.088),
    "TopMetal1": ((126, 0), 0.018),
    "TopMetal2": ((134, 0), 0.011),
}

# Vias: GDS layer, the metals below and above, ohm per cut (process specification 2.14)
VIAS = {
    "Via1": ((19, 0), "Metal1", "Metal2", 9.0),
    "Via2": ((29, 0), "Metal2", "Metal3", 9.0),
    "Via3": ((49, 0), "Metal3", "Metal4", 9.0),
    "Via4": ((66, 0), "Metal4", "Metal5", 9.0),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1", 2.2),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 1.1),
}

# Cut sizes (layout rules V1.a, TV1.a, TV2.a): the extractor takes ohm times um2
CUT_UM = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}

# Label layers of the metals (text and pin purposes)
LABEL_METAL = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}

# Terminals a device class has, in the kit model's order, with the groups that may
# swap and the metal each terminal is reached on
DEVICES = {
    "npn13G2": (["C", "B", "E", "S"], [], "Metal1"),
    "cap_cmim": (["mim_top", "mim_btm"], [], None),
    "rppd": (["rppd_1", "rppd_2", "rppd_sub"], [("rppd_1", "rppd_2")], "Metal1"),
    "rsil": (["rsil_1", "rsil_2", "rsil_sub"], [("rsil_1", "rsil_2")], "Metal1"),
    "sg13_hv_pmos": (["D", "G", "S", "B"], [("D", "S")], "Metal1"),
    "sg13_hv_nmos": (["D", "G", "S", "B"], [("D", "S")], "Metal1"),
}
MIM_METAL = {"mim_top": "TopMetal1", "mim_btm": "Metal5"}

# Terminals that reach their net through the substrate or a well, not through metal
# at the device, so they join the net at its main node
BODY_TERMINALS = {("rppd", "rppd_sub"), ("rsil", "rsil_sub"), ("sg13_hv_pmos", "B"), ("sg13_hv_nmos", "B")}

PORT_REACH_DBU = {"rppd": 1000, "rsil": 1000}  # resistor ends lie at the body; the contact head is beyond
DEFAULT_REACH_DBU = 100


class PexError(Exception):
    pass


# SPICE NUMBERS

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise PexError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2)]
    return value


# SCHEMATIC

class Device:
    def __init__(self, name, kind, nets, params):
        self.name = name
        self.kind = kind
        self.nets = nets  # terminal name -> net
        self.params = params  # name -> value in SI units

    def sizes(self):
        """The sizes that must agree between layout and schematic before nets are paired. A
        resistor's length is left out, because the kit's deck reports a bent one longer."""
        p = self.params
        if self.kind == "npn13G2":
            return (p.get("nx", 1),)
        if self.kind in ("rppd", "rsil"):
            return (p["w"],)
        return (p["w"], p["l"])


def size_keys(devices, tolerance=0.005):
    """Device -> (kind, size classes). Sorted sizes of a kind, over both netlists, stay in
    one class while each lies within tolerance of the one before, so rounding never
    splits a pair."""
    keys = {id(d): [d.kind] for d in devices}
    kinds = sorted({d.kind for d in devices})
    for kind in kinds:
        members = [d for d in devices if d.kind == kind]
        for position in range(len(members[0].sizes())):
            values = sorted({d.sizes()[position] for d in members})
            classes, previous, index = {}, None, -1
            for value in values:
                if previous is None or abs(value - previous) > tolerance * max(abs(previous), 1e-30):
                    index += 1
                classes[value] = index
                previous = value
            for d in members:
                keys[id(d)].append(classes[d.sizes()[position]])
    return {k: tuple(v) for k, v in keys.items()}


def split_line(words):
    """Parameters (name=value) and the other words of an element line after its name."""
    params, rest = {}, []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = spice_number(value)
        else:
            rest.append(word)
    return params, rest


def logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined, each with its first line number."""
    lines = []
    with open(path) as handle:
        text = handle.read()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise PexError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def read_subckts(paths):
    """Subcircuits of the schematic files: name -> (ports, lines)."""
    subckts = {}
    for path in paths:
        if not os.path.isfile(path):
            raise PexError(f"{path}: no such schematic")
        current = None
        for number, line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise PexError(f"{path}:{number}: .subckt without a name")
                current = words[1]
                subckts[current] = ([word.lower() for word in words[2:]], [])
            elif head == ".ends":
                current = None
            elif head == ".end" and current is None:
                continue
            elif current is None:
                raise PexError(f"{path}:{number}: line outside a subcircuit: {line}")
            elif head.startswith("x"):
                subckts[current][1].append((f"{path}:{number}", words))
            else:
                raise PexError(f"{path}:{number}: only X lines are read: {line}")
    return subckts


def flatten_schematic(subckts, top):
    if top not in subckts:
        raise PexError(f"no subcircuit {top} in the schematic")
    devices = []
    calls = []

    def walk(cell, prefix, netmap):
        if cell in calls:
            raise PexError(f"subcircuit {cell} calls itself through {' -> '.join(calls)}")
        calls.append(cell)
        ports, lines = subckts[cell]
        for where, words in lines:
            params, rest = split_line(words)
            if not rest:
                raise PexError(f"{where}: no model")
            model, nodes = rest[-1], [node.lower() for node in rest[:-1]]
            local = lambda node: netmap.get(node, prefix + node)
            name = prefix + words[0].lower()
            if model in subckts:
                inner_ports = subckts[model][0]
                if len(inner_ports) != len(nodes):
                    raise PexError(f"{where}: {model} has {len(inner_ports)} ports, the call {len(nodes)}")
                walk(model, name + "_", {port: local(node) for port, node in zip(inner_ports, nodes)})
            elif model in DEVICES:
                terminals = DEVICES[model][0]
                if len(terminals) != len(nodes):
                    raise PexError(f"{where}: {model} takes {len(terminals)} nodes, the line has {len(nodes)}")
                devices.append(Device(name, model, dict(zip(terminals, map(local, nodes))), params))
            else:
                raise PexError(f"{where}: unknown model {model}")
        calls.pop()

    walk(top, "", {port: port for port in subckts[top][0]})
    return devices, subckts[top][0]


# LAYOUT

def flatten_layout(gds, cell, out):
    """Flattens the cell and keeps only its own labels, so that nets are named by its ports."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds}: no cell {cell}")
    for other in layout.each_cell():
        if other.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in other.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                other.shapes(index).erase(shape)
    top.flatten(-1, True)
    layout.write(out)
    return layout, top


def kit_lvs(flat_gds, cell, folder):
    """Runs the kit's LVS deck on the flat layout. The deck writes its database only when it
    compares, so it is given an empty schematic and its verdict is not read."""
    deck = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs")
    if not os.path.isfile(deck):
        raise PexError(f"no LVS deck at {deck}")
    empty = os.path.join(folder, "empty.spice")
    with open(empty, "w") as handle:
        handle.write(f".subckt {cell}\n.ends\n")
    lvsdb = os.path.join(folder, f"{cell}.lvsdb")
    if os.path.exists(lvsdb):
        os.remove(lvsdb)
    switches = {
        "run_mode": "flat", "no_net_names": "false", "spice_comments": "false", "net_only": "false",
        "top_lvl_pins": "false", "no_simplify": "true", "no_series_res": "true", "no_parallel_res": "true",
        "combine_devices": "false", "purge": "false", "purge_nets": "false", "topcell": cell,
        "input": os.path.abspath(flat_gds), "schematic": os.path.abspath(empty), "report": os.path.abspath(lvsdb),
        "target_netlist": os.path.abspath(os.path.join(folder, f"{cell}_kit.cir")),
        "ignore_top_ports_mismatch": "true", "implicit_nets": '""',
    }
    command = ["klayout", "-b", "-r", deck]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    log = os.path.join(folder, "kit_lvs.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=900)
    with open(log) as handle:
        text = handle.read()
    if "LVS Total Run time" not in text or not os.path.isfile(lvsdb):
        raise PexError(f"the kit's LVS deck did not finish (exit {result.returncode}); see {log}")
    return lvsdb


def layout_devices(lvs, cell):
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        raise PexError(f"the LVS database has no circuit {cell}")
    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        if kind not in DEVICES:
            raise PexError(f"device {device.expanded_name()} of class {kind} is not one the extraction knows")
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise PexError(f"device {device.expanded_name()}: terminal {terminal.name} on no net")
            nets[terminal.name] = net.expanded_name()
        params = {p.name.lower(): device.parameter(p.id()) for p in device.device_class().parameter_definitions()}
        for key in ("w", "l", "le", "we"):
            if key in params:
                params[key] *= 1e-6
        for key in ("as", "ad"):
            if key in params:
                params[key] *= 1e-12
        for key in ("ps", "pd"):
            if key in params and kind.startswith("sg13"):
                params[key] *= 1e-6
        if kind in ("rppd", "rsil") and "ps" in params:
            params["ps"] *= 1e-6
        entry = Device(device.expanded_name(), kind, nets, params)
        entry.source = device
        devices.append(entry)
    return circuit, devices


# KLAYOUT-PEX NETLIST

def read_kpex(path):
    """Devices and capacitors of KLayout-PEX's netlist of one cell."""
    if not os.path.isfile(path):
        raise PexError(f"{path}: no KLayout-PEX netlist")
    devices, caps, inside = [], [], False
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if head == ".end":
            continue
        if not inside:
            raise PexError(f"{path}:{number}: line outside the subcircuit: {line}")
        if head.startswith("c"):
            if len(words) != 4:
                raise PexError(f"{path}:{number}: capacitor not read: {line}")
            caps.append((unescape(words[1]), unescape(words[2]), spice_number(words[3])))
        elif head.startswith("x"):
            params, rest = split_line(words)
            if not rest:
                raise PexError(f"{path}:{number}: device not read: {line}")
            model, nodes = rest[-1], [unescape(node) for node in rest[:-1]]
            if model not in DEVICES or len(nodes) != len(DEVICES[model][0]):
                raise PexError(f"{path}:{number}: device not read: {line}")
            devices.append(Device(words[0], model, dict(zip(DEVICES[model][0], nodes)), params))
        else:
            raise PexError(f"{path}:{number}: element not read: {line}")
    if not devices:
        raise PexError(f"{path}: no devices")
    return devices, caps


def unescape(node):
    return node.replace("\\", "")


def run_kpex(kpex, flat_gds, cell, folder):
    out = os.path.join(folder, "kpex")
    command = [kpex, "extract", "--pdk", "ihp-sg13g2", "--gds", flat_gds, "--cell", cell, "--2.5D",
               "--mode", "CC", "--blackbox", "y", "--threads", "1", "--out-dir", out]
    log = os.path.join(folder, "kpex.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    stem = os.path.splitext(os.path.basename(flat_gds))[0]
    netlist = os.path.join(out, f"{stem}__{cell}", f"{cell}_k25d_pex_netlist.spice")
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise PexError(f"KLayout-PEX failed (exit {result.returncode}); see {log}")
    return netlist


# NET PAIRING

def live(devices):
    """Devices with all terminals on one net are shorted dummies; both sides leave them out."""
    return [d for d in devices if len(set(d.nets.values())) > 1]


def pair_nets(ours, theirs, ports):
    """Pairs the nets of two device lists by refining colours from the ports outwards, as an
    LVS tool does. Returns our net -> their net, or raises naming what differs."""
    ours, theirs = live(ours), live(theirs)
    if len(ours) != len(theirs):
        raise PexError(f"{len(ours)} devices against {len(theirs)} in the schematic")

    def nets_of(devices):
        names = set()
        for d in devices:
            names.update(d.nets.values())
        return sorted(names)

    sides = [ours, theirs]
    keys = size_keys(ours + theirs)
    net_lists = [nets_of(ours), nets_of(theirs)]
    for name in ports:
        for side, nets in zip(("layout", "schematic"), net_lists):
            if name not in nets:
                raise PexError(f"port {name} is on no device in the {side}")
    colours = [{n: ("port", n) if n in ports else ("net",) for n in nets} for nets in net_lists]
    fixed = {}

    while True:
        for _ in range(len(net_lists[0]) + 2):
            table = {}
            new = [{}, {}]
            device_colour = [[], []]
            for index, devices in enumerate(sides):
                for d in devices:
                    signature = [keys[id(d)]]
                    for group in terminal_groups(d.kind):
                        signature.append(tuple(sorted(str(colours[index][d.nets[t]]) for t in group)))
                    device_colour[index].append(str(signature))
            for index, devices in enumerate(sides):
                contacts = {n: [] for n in net_lists[index]}
                for d, colour in zip(devices, device_colour[index]):
                    for group in terminal_groups(d.kind):
                        label = "/".join(group)
                        for t in group:
                            contacts[d.nets[t]].append((colour, label))
                for n in net_lists[index]:
                    signature = (str(colours[index][n]), tuple(sorted(contacts[n])))
                    new[index][n] = table.setdefault(signature, len(table))
            before = len(set(colours[0].values())) + len(set(colours[1].values()))
            colours = new
            after = len(set(colours[0].values())) + len(set(colours[1].values()))
            if after == before:
                break
        classes = {}
        for index in (0, 1):
            for n, colour in colours[index].items():
                classes.setdefault(colour, ([], []))[index].append(n)
        ambiguous = None
        for colour, (mine, other) in sorted(classes.items(), key=lambda item: sorted(item[1][0] + item[1][1])):
            if len(mine) != len(other):
                names = ", ".join(sorted(mine)) or "none"
                raise PexError(f"nets differ from the schematic: layout {names} against schematic {', '.join(sorted(other)) or 'none'}")
            if len(mine) == 1:
                fixed[mine[0]] = other[0]
            elif ambiguous is None:
                ambiguous = (sorted(mine)[0], sorted(other)[0])
        if ambiguous is None:
            return fixed
        # symmetric nets: pair the first of each and refine again
        mine, other = ambiguous
        colours[0][mine] = ("pair", mine)
        colours[1][other] = ("pair", mine)


def pair_devices(ours, theirs, netmap):
    """Our device -> the schematic's, once the nets are paired."""
    ours, theirs = live(ours), live(theirs)
    keys = size_keys(ours + theirs)
    pool = {}
    for d in theirs:
        pool.setdefault(device_signature(d, d.nets, keys), []).append(d)
    pairs = {}
    for d in ours:
        signature = device_signature(d, {t: netmap[n] for t, n in d.nets.items()}, keys)
        candidates = pool.get(signature)
        if not candidates:
            raise PexError(f"device {d.name} ({d.kind}) has no partner in the schematic")
        pairs[d.name] = candidates.pop(0)
    return pairs


def terminal_groups(kind):
    """The terminals of a device kind in order, a swappable pair as one group."""
    terminals, swaps, _ = DEVICES[kind]
    groups, seen = [], set()
    for terminal in terminals:
        if terminal in seen:
            continue
        group = next((g for g in swaps if terminal in g), (terminal,))
        seen.update(group)
        groups.append(tuple(group))
    return groups


def device_signature(device, nets, keys):
    groups = tuple(tuple(sorted(nets[t] for t in group)) for group in terminal_groups(device.kind))
    return (keys[id(device)], groups)


# RESISTANCE

def identify_layers(lvs, layout, top):
    """The LVS database names its layers l1, l2, ...; a metal or via is the layer whose shapes
    are exactly those drawn on its GDS layer."""
    internal = lvs.internal_layout()
    cell = internal.cell(lvs.internal_top_cell().cell_index())
    merged = {}
    for index in lvs.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        merged[index] = region
    found = {}
    for name, gds in [(n, v[0]) for n, v in METALS.items()] + [(n, v[0]) for n, v in VIAS.items()]:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*gds)))
        drawn.merge()
        if drawn.is_empty():
            continue
        matches = [i for i, region in merged.items() if region.area() == drawn.area() and (region ^ drawn).is_empty()]
        if not matches:
            raise PexError(f"no layer of the LVS database holds {name} as drawn")
        found[name] = lvs.layer_by_index(matches[0])
    return found


def resistor_tech(found):
    tech = kpx.RExtractorTech()
    ids = {name: index for index, name in enumerate(list(METALS) + list(VIAS))}
    for name, (_, sheet) in METALS.items():
        if name in found:
            conductor = kpx.RExtractorTechConductor()
            conductor.layer = ids[name]
            conductor.resistance = sheet
            conductor.algorithm = kpx.Algorithm.SquareCounting
            tech.add_conductor(conductor)
    for name, (_, below, above, ohm) in VIAS.items():
        if name in found:
            via = kpx.RExtractorTechVia()
            via.cut_layer = ids[name]
            via.bottom_conductor = ids[below]
            via.top_conductor = ids[above]
            via.resistance = ohm * CUT_UM[name] ** 2
            tech.add_via(via)
    return tech, ids


def net_network(lvs, net, found, tech, ids, terminals, labels, dbu):
    """Resistor network of one net between its ports. terminals: list of (port name, device,
    terminal name); labels: list of (port name, metal, point, pin shapes). Returns the port
    names, the edges (port a, port b, ohm) left after every inner node is eliminated, the
    ports with no metal of their own, and the ports that a zero-ohm element joins to another."""
    geometry = {}
    for name, layer in found.items():
        region = lvs.shapes_of_net(net, layer, True)
        if not region.is_empty():
            geometry[ids[name]] = region
    polygon_ports, vertex_ports, owners = {}, {}, {}
    loose = []
    for port, device, terminal in terminals:
        if (device.kind, terminal) in BODY_TERMINALS:
            loose.append(port)
            continue
        metal = MIM_METAL.get(terminal) or DEVICES[device.kind][2]
        reach = PORT_REACH_DBU.get(device.kind, DEFAULT_REACH_DBU)
        box = db.Region()
        for _, shapes in lvs.shapes_of_terminal(terminal_ref(device.source, terminal)).items():
            box.insert(shapes.bbox())
        hit = geometry.get(ids[metal], db.Region()) & box.sized(reach)
        if hit.is_empty():
            loose.append(port)
            continue
        for polygon in hit.each_merged():
            polygon_ports.setdefault(ids[metal], []).append(polygon)
            owners[("p", ids[metal], len(polygon_ports[ids[metal]]) - 1)] = port
    for port, metal, point, pins in labels:
        if ids[metal] not in geometry:
            raise PexError(f"label {port} on {metal}, where its net has no shape")
        area = geometry[ids[metal]] & pins
        if area.is_empty():
            vertex_ports.setdefault(ids[metal], []).append(point)
            owners[("v", ids[metal], len(vertex_ports[ids[metal]]) - 1)] = port
            continue
        for polygon in area.each_merged():
            polygon_ports.setdefault(ids[metal], []).append(polygon)
            owners[("p", ids[metal], len(polygon_ports[ids[metal]]) - 1)] = port
    extractor = kpx.RNetExtractor(dbu)
    network = extractor.extract(tech, geometry, vertex_ports, polygon_ports)
    node_of = {}
    for node in network.each_node():
        kind = node.type()
        if kind == kpx.RNodeType.PolygonPort:
            node_of[node.object_id()] = owners[("p", node.layer(), node.port_index())]
        elif kind == kpx.RNodeType.VertexPort:
            node_of[node.object_id()] = owners[("v", node.layer(), node.port_index())]
        else:
            node_of[node.object_id()] = ("inner", len(node_of))
    # a zero-ohm element joins two nodes (a port that overlaps another, say)
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    elements = []
    for element in network.each_element():
        a, b = node_of[element.a().object_id()], node_of[element.b().object_id()]
        ohm = element.resistance()
        if ohm < 0 or math.isnan(ohm):
            raise PexError(f"a resistor of {ohm} ohm in net {net.expanded_name()}")
        if ohm == 0:
            ra, rb = root(a), root(b)
            if ra != rb:
                # a port stays the representative of what it is joined to
                if isinstance(ra, tuple) and ra[0] == "inner":
                    parent[ra] = rb
                else:
                    parent[rb] = ra
        else:
            elements.append((a, b, ohm))
    conductance = {}
    for a, b, ohm in elements:
        a, b = root(a), root(b)
        if a != b:
            add_conductance(conductance, a, b, 1.0 / ohm)
    ports = sorted({p for p in owners.values()} | set(loose), key=str)
    joined = {p: root(p) for p in ports if root(p) != p}
    eliminate(conductance, keep={root(p) for p in ports})
    edges = []
    for a in conductance:
        for b, g in conductance[a].items():
            if str(a) < str(b):
                edges.append((a, b, 1.0 / g))
    return ports, sorted(edges, key=lambda e: (str(e[0]), str(e[1]))), loose, joined


def terminal_ref(device, name):
    for terminal in device.device_class().terminal_definitions():
        if terminal.name == name:
            net = device.net_for_terminal(terminal.id())
            for ref in net.each_terminal():
                if ref.device().id() == device.id() and ref.terminal_id() == terminal.id():
                    return ref
    raise PexError(f"device {device.expanded_name()} has no terminal {name}")


def add_conductance(graph, a, b, g):
    graph.setdefault(a, {})
    graph.setdefault(b, {})
    graph[a][b] = graph[a].get(b, 0.0) + g
    graph[b][a] = graph[b].get(a, 0.0) + g


def eliminate(graph, keep):
    """Star-mesh elimination of every node not in keep, fewest neighbours first. Exact for DC:
    the conductances left between kept nodes are the Schur complement of the network."""
    inner = [n for n in graph if n not in keep]
    remaining = set(inner)
    while remaining:
        node = min(remaining, key=lambda n: (len(graph[n]), str(n)))
        remaining.discard(node)
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        items = list(neighbours.items())
        for other, _ in items:
            del graph[other][node]
        for i, (a, ga) in enumerate(items):
            for b, gb in items[i + 1:]:
                add_conductance(graph, a, b, ga * gb / total)
    for n in list(graph):
        if not graph[n]:
            del graph[n]


def drop_weak(edges, ratio):
    """Leaves out resistors whose conductance is under ratio times the strongest one that
    meets either end; they are far paths in parallel with near ones."""
    strongest = {}
    for a, b, ohm in edges:
        for n in (a, b):
            strongest[n] = max(strongest.get(n, 0.0), 1.0 / ohm)
    kept = [(a, b, ohm) for a, b, ohm in edges if 1.0 / ohm >= ratio * min(strongest[a], strongest[b])]
    return kept, len(edges) - len(kept)


def connected(ports, edges):
    if not ports:
        return True
    neighbours = {p: set() for p in ports}
    for a, b, _ in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    seen, todo = set(), [ports[0]]
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        todo.extend(neighbours[n] - seen)
    return set(ports) <= seen


# NETLIST

def schematic_order(device, partner, netmap):
    """Our terminals in the model's order, with a swappable pair turned as the schematic has it."""
    order = list(DEVICES[device.kind][0])
    for first, second in DEVICES[device.kind][1]:
        if netmap[device.nets[first]] != partner.nets[first] and netmap[device.nets[second]] == partner.nets[first]:
            i, j = order.index(first), order.index(second)
            order[i], order[j] = order[j], order[i]
    return order


def format_value(value):
    return f"{value:.6g}"


def device_line(name, device, partner, nodes):
    p = dict(device.params)
    if device.kind == "npn13G2":
        text = f"Nx={round(p['nx'])} le={format_value(p['le'])} we={format_value(p['we'])}"
    elif device.kind == "cap_cmim":
        text = f"w={format_value(p['w'])} l={format_value(p['l'])}"
    elif device.kind in ("rppd", "rsil"):
        length = p["l"]
        bends = round(p.get("b", 0))
        # The kit's deck reports a bent resistor longer than its PCell (signoff's note on
        # IHP); the drawn length is the schematic's where the two agree within 2 w a bend.
        if bends > 0 and abs(length - partner.params["l"]) <= 2 * p["w"] * bends:
            length = partner.params["l"]
        text = f"w={format_value(p['w'])} l={format_value(length)}"
        if bends > 0:
            text += f" b={bends} ps={format_value(p.get('ps', 0.18e-6))}"
    else:
        text = (f"w={format_value(p['w'])} l={format_value(p['l'])} ng=1 "
                f"as={format_value(p['as'])} ad={format_value(p['ad'])} "
                f"ps={format_value(p['ps'])} pd={format_value(p['pd'])} pre_layout=0")
    return f"{name} {' '.join(nodes)} {device.kind} {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the project's own extraction of a cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", nargs="+", required=True)
    parser.add_argument("--keep", required=True, help="nets that keep their resistance, comma separated")
    parser.add_argument("--kpex", required=True, help="the kpex command")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--drop-ratio", type=float, default=1e-4)
    args = parser.parse_args(argv)
    try:
        extract(args)
    except (PexError, subprocess.TimeoutExpired, OSError, RuntimeError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    return 0


def extract(args):
    os.makedirs(args.run_dir, exist_ok=True)
    times = []
    clock = time.time()

    def lap(step):
        nonlocal clock
        now = time.time()
        times.append((step, now - clock))
        clock = now

    schematic, ports = flatten_schematic(read_subckts(args.schematic), args.cell)
    flat = os.path.join(args.run_dir, f"{args.cell}_flat.gds")
    layout, top = flatten_layout(args.gds, args.cell, flat)
    lap("flatten")

    lvsdb = kit_lvs(flat, args.cell, args.run_dir)
    lap("kit LVS deck")
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    circuit, ours = layout_devices(lvs, args.cell)
    netmap = pair_nets(ours, schematic, ports)
    partners = pair_devices(ours, schematic, netmap)
    lap("devices and nets")

    kpex_netlist = run_kpex(args.kpex, flat, args.cell, args.run_dir)
    lap("KLayout-PEX capacitance")
    kpex_devices, kpex_caps = read_kpex(kpex_netlist)
    kpex_map = pair_nets(kpex_devices, schematic, ports)

    # ports of each net: device terminals and the cell's labels
    keep = [n for n in args.keep.split(",") if n]
    named = {netmap[n]: n for n in netmap}
    missing = [n for n in keep if n not in named]
    if missing:
        raise PexError(f"nets to keep are not in the schematic: {', '.join(missing)}")
    # a port's label, and the pin shapes under it that the level above connects to
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in LABEL_METAL and info.datatype in (2, 25, 0):
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string in ports:
                    point = shape.text.trans.disp
                    pin_layer = layout.find_layer(info.layer, 2)
                    pins = db.Region()
                    if pin_layer is not None:
                        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                        pins = db.Region(top.shapes(pin_layer)).interacting(marker)
                    labels.setdefault(shape.text_string, []).append((LABEL_METAL[info.layer], point, pins))
    for port in ports:
        if port not in labels:
            raise PexError(f"port {port} has no label on metal in {args.gds}")

    found = identify_layers(lvs, layout, top)
    tech, ids = resistor_tech(found)
    resistors, node_count, dropped_total = [], {}, 0
    loose_terminals = []
    device_nodes = {}
    for schematic_net in keep:
        layout_net = circuit.net_by_name(named[schematic_net])
        if layout_net is None:
            raise PexError(f"net {named[schematic_net]} not in the LVS database")
        terminals = []
        for d in live(ours):
            for terminal, net in d.nets.items():
                if net == named[schematic_net]:
                    terminals.append(((d.name, terminal), d, terminal))
        # the first HBT collector, else the first HBT terminal, is the node a bench probes
        terminals.sort(key=lambda t: (t[1].kind != "npn13G2", t[2] != "C", t[1].name, t[2]))
        pin = [(("pin", schematic_net), metal, point, pins) for metal, point, pins in labels.get(schematic_net, [])]
        port_names, edges, loose, joined = net_network(lvs, layout_net, found, tech, ids, terminals, pin, lvs.internal_layout().dbu)
        edges, dropped = drop_weak(edges, args.drop_ratio)
        dropped_total += dropped
        centre = ("pin", schematic_net) if pin else terminals[0][0]
        if centre not in port_names or centre in loose:
            raise PexError(f"net {schematic_net}: its main node has no metal")
        names = {centre: schematic_net}
        if centre in joined:
            names[joined[centre]] = schematic_net
        for port in port_names:
            if port in joined:
                continue
            if port not in names:
                names[port] = f"{schematic_net}__{len(names)}"
        for port, other in joined.items():
            names[port] = names[other]
        for port in loose:
            names[port] = schematic_net
            loose_terminals.append(f"{port[0]}.{port[1]}")
        if not connected(sorted({joined.get(p, p) for p in port_names if p not in loose}, key=str), edges):
            raise PexError(f"net {schematic_net} falls apart in its resistor network")
        for a, b, ohm in edges:
            if names[a] != names[b]:
                resistors.append((names[a], names[b], ohm))
        for port, name in names.items():
            if port[0] != "pin":
                device_nodes[port] = name
        node_count[schematic_net] = len(set(names.values()))
    lap("resistance")

    # capacitance of KLayout-PEX, at each net's main node
    capacitors = {}
    for a, b, farad in kpex_caps:
        ends = []
        for node in (a, b):
            if node not in kpex_map:
                raise PexError(f"KLayout-PEX net {node} is on no device and no port")
            ends.append(kpex_map[node])
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends))
        capacitors[key] = capacitors.get(key, 0.0) + farad

    lines = [f"* {args.cell}, extracted by kit/ihp-sg13g2/pex.py from {args.gds}",
             f"* devices: kit LVS deck; wires: KLayout's resistor extractor on {', '.join(keep)};",
             "* capacitance: KLayout-PEX 2.5D, coupled, at each net's main node",
             f".subckt {args.cell} {' '.join(ports)}"]
    for d in sorted(live(ours), key=lambda d: partners[d.name].name):
        partner = partners[d.name]
        order = schematic_order(d, partner, netmap)
        nodes = [device_nodes.get((d.name, t), netmap[d.nets[t]]) for t in order]
        lines.append(device_line("X" + partner.name, d, partner, nodes))
    for index, (a, b, ohm) in enumerate(resistors, 1):
        lines.append(f"Rp{index} {a} {b} {format_value(ohm)}")
    for index, ((a, b), farad) in enumerate(sorted(capacitors.items()), 1):
        lines.append(f"Cp{index} {a} {b} {format_value(farad)}")
    lines.append(f".ends {args.cell}")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out + ".tmp", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(args.out + ".tmp", args.out)
    lap("netlist")

    report = [f"devices {len(live(ours))}", f"resistors {len(resistors)} (dropped {dropped_total} under "
              f"{args.drop_ratio:g} of the strongest at either end)", f"capacitors {len(capacitors)}",
              f"wiring capacitance {sum(capacitors.values()) * 1e15:.1f} fF"]
    report += [f"nodes {net} {count}" for net, count in node_count.items()]
    report += [f"terminal at main node {name}" for name in loose_terminals]
    report += [f"time {step} {seconds:.1f} s" for step, seconds in times]
    with open(os.path.join(args.run_dir, f"{args.cell}_report.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    sys.exit(main())
