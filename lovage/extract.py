"""Extracted netlists with the drawn diffusion lengths."""

import argparse
import collections
import heapq
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

# Magic's internal unit for sky130, um
MAGIC_UNIT_UM = 0.005

DIFF_LAYER = (65, 20)
POLY_LAYER = (66, 20)

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
flatten {flat}
load {flat}
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
{extraction}
ext2spice -o {flat}.spice
quit -noprompt
"""

CAPACITANCE_ONLY = """extract no resistance
extract all"""

WIRE_RESISTANCE = """extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on"""


class ExtractError(Exception):
    pass


def run_magic(gds, cell, folder, wire_resistance):
    """Flatten and extract the cell in Magic, in the folder given."""
    flat = f"{cell}_flat"
    script = MAGIC_SCRIPT.format(
        gds=Path(gds).resolve(), cell=cell, flat=flat,
        extraction=WIRE_RESISTANCE if wire_resistance else CAPACITANCE_ONLY)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(script)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=900)
    netlist = folder / f"{flat}.spice"
    ext = folder / (f"{flat}.res.ext" if wire_resistance else f"{flat}.ext")
    for path in (netlist, ext):
        if not path.is_file():
            raise ExtractError(f"Magic wrote no {path.name}; see {folder / 'extract.log'}")
    return netlist, ext


# Drawn lengths

def gate_lengths(gds, cell):
    """Each gate's lower-left corner in Magic units with its sa, sb and sd in um.

    sa and sb run from the gate to the ends of its diffusion along the channel, across any other gates in the
    same diffusion, and sd is the gap to the next gate on the sb side (0 where there is none)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} holds no cell {cell}")
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*DIFF_LAYER))).merged()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*POLY_LAYER))).merged()
    gates = diff & poly
    dbu = layout.dbu
    lengths = {}
    for gate in gates.each():
        box = gate.bbox()
        centre = box.center()
        horizontal = diff.interacting(kdb.Region(kdb.Box(box.left - 2, centre.y, box.left - 1, centre.y + 1))) \
            .interacting(kdb.Region(kdb.Box(box.right + 1, centre.y, box.right + 2, centre.y + 1))).count() > 0
        if horizontal:
            line = kdb.Box(box.left - 10**7, centre.y, box.right + 10**7, centre.y + 1)
        else:
            line = kdb.Box(centre.x, box.bottom - 10**7, centre.x + 1, box.top + 10**7)
        pieces = (diff & kdb.Region(line)).merged()
        span = next((piece.bbox() for piece in pieces.each()
                     if piece.bbox().contains(kdb.Point(centre.x, centre.y))), None)
        if span is None:
            raise ExtractError(f"no diffusion through the gate at {box}")
        others = [other.bbox() for other in (gates & kdb.Region(span)).each()]
        if horizontal:
            sa, sb = box.left - span.left, span.right - box.right
            following = [other.left - box.right for other in others if other.left >= box.right]
        else:
            sa, sb = box.bottom - span.bottom, span.top - box.top
            following = [other.bottom - box.top for other in others if other.bottom >= box.top]
        corner = (round(box.left * dbu / MAGIC_UNIT_UM), round(box.bottom * dbu / MAGIC_UNIT_UM))
        lengths[corner] = (sa * dbu, sb * dbu, min(following) * dbu if following else 0.0)
    return lengths


# Magic's .ext records

def ext_devices(path):
    """The MOSFETs of an .ext or .res.ext file: model, lower-left corner and terminal nodes."""
    devices = []
    for line in open(path):
        if not line.startswith("device msubckt"):
            continue
        words = shlex.split(line)
        model = words[2]
        corner = (int(words[3]), int(words[4]))
        rest = [word for word in words[7:] if "=" not in word]
        substrate, gate = rest[0], rest[1]
        terminals = [rest[index] for index in range(4, len(rest), 3)]
        if len(terminals) != 2:
            raise ExtractError(f"unexpected device record in {path.name}: {line.strip()}")
        devices.append({"model": model, "corner": corner, "gate": gate, "bulk": substrate,
                        "diffusions": terminals})
    return devices


def name_sets(path):
    """Union of the names that a flat .ext file gives one node (equiv and merge lines)."""
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for line in open(path):
        if line.startswith(("equiv ", "merge ")):
            words = shlex.split(line)
            parent[find(words[1])] = find(words[2])
    return find


# netlist

def read_netlist(path):
    """Lines of Magic's flat netlist, with continuation lines joined."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def schematic_ports(schematic, cell):
    for line in open(schematic):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{schematic} has no .subckt {cell}")


def split_line(words):
    """Nodes, model and parameters of a subcircuit device line."""
    nodes = []
    for word in words[1:]:
        if "=" in word or word.startswith("sky130_"):
            break
        nodes.append(word)
    rest = words[1 + len(nodes):]
    return nodes, rest[0] if rest else "", rest[1:]


def clean_node(name):
    """Magic's piece names (net.t3, a_10_20.n4, a_10_20#) as ngspice node names (net__t3)."""
    return name.replace("#", "").replace(".", "__")


def is_mosfet(words):
    return len(words) > 5 and words[0][0] in "Xx" and "fet" in words[5]


def annotate(netlist, ext, lengths, wire_resistance):
    """Map every MOSFET of the netlist to its drawn gate and return {line index: (sa, sb, sd)}."""
    lines = read_netlist(netlist)
    devices = ext_devices(ext)
    mosfets = [(index, line.split()) for index, line in enumerate(lines) if is_mosfet(line.split())]
    if len(mosfets) != len(devices):
        raise ExtractError(f"{len(mosfets)} MOSFETs in {netlist.name} against {len(devices)} in {ext.name}")
    for device in devices:
        if device["corner"] not in lengths:
            raise ExtractError(f"no drawn gate at {device['corner']} for a {device['model']}")

    placed = {}
    if wire_resistance:
        # Each terminal piece belongs to one device, so the gate piece names it.
        by_gate = {device["gate"]: device for device in devices}
        for index, words in mosfets:
            device = by_gate.get(words[2])
            if device is None:
                raise ExtractError(f"no device record for the gate piece {words[2]}")
            placed[index] = lengths[device["corner"]]
        return placed

    # Devices on the same four nets are interchangeable, so hand each class its drawn lengths in turn.
    find = name_sets(ext)

    def key(model, drain, gate, source, bulk):
        return (model, find(gate), frozenset((find(drain), find(source))), find(bulk))

    pool = collections.defaultdict(list)
    for device in sorted(devices, key=lambda device: device["corner"]):
        drain, source = device["diffusions"]
        pool[key(device["model"], drain, device["gate"], source, device["bulk"])].append(
            lengths[device["corner"]])
    for index, words in mosfets:
        group = pool.get(key(words[5], words[1], words[2], words[3], words[4]))
        if not group:
            raise ExtractError(f"no drawn gate left for {' '.join(words[:6])}")
        placed[index] = group.pop(0)
    return placed


def net_of(node):
    return node.split("__")[0]


def lump_pieces(resistors, capacitance, devices, lumped):
    """Join the pieces of the lumped nets, and every MOSFET body and shorted dummy to its net's main node.

    Bodies and dummies carry only junction current, so the resistance of a tap ring in series with one is left out, as it is for
    the nets named in `lumped`, which the capacitance view also holds as one node each."""
    named = {node for wire in resistors for node in wire[:2] if "__" not in node}

    def rename(node):
        return net_of(node) if net_of(node) in lumped else node

    def body(node):
        return net_of(node) if net_of(node) in named or net_of(node) in lumped else node

    wires = [(rename(first), rename(second), value) for first, second, value in resistors]
    wires = [wire for wire in wires if wire[0] != wire[1]]
    caps = collections.defaultdict(float)
    for (first, second), value in capacitance.items():
        first, second = sorted((rename(first), rename(second)))
        if first != second:
            caps[(first, second)] += value
    joined = []
    for device in devices:
        device = list(device)
        nodes = [index for index, word in enumerate(device[1:], 1) if "=" not in word and not word.startswith("sky130_")]
        for index in nodes:
            device[index] = rename(device[index])
        if "fet" in " ".join(device) and len(nodes) == 4:
            device[nodes[3]] = body(device[nodes[3]])
            # A dummy with gate, drain and source on one net carries no current.
            if len({net_of(device[index]) for index in nodes[:3]}) == 1:
                for index in nodes[:3]:
                    device[index] = body(device[index])
        joined.append(device)
    return wires, dict(caps), joined


def net_capacitance(netlist):
    """Capacitance between each pair of nets in a capacitance-only netlist."""
    caps = collections.defaultdict(float)
    for line in read_netlist(netlist):
        words = line.split()
        if words and words[0][0] in "Cc":
            first, second = sorted((net_of(clean_node(words[1])), net_of(clean_node(words[2]))))
            value = parse_value(words[3])
            if value > 0 and first != second:
                caps[(first, second)] += value
    return caps


def spread_capacitance(net_caps, piece_caps, nodes, ground):
    """Place each net's capacitance from the capacitance-only run onto its pieces in the resistive view.

    Magic's resistance extraction gives every piece a capacitance to the substrate, but their sum runs several
    times over the net's own, so they serve only as the shares in which the net's ground capacitance is spread.
    Capacitance between two nets goes to each net's main node, or its largest piece where it has none."""
    pieces = collections.defaultdict(list)
    for node in nodes:
        pieces[net_of(node)].append(node)

    def main_node(net):
        if net in nodes or net not in pieces:
            return net
        return max(pieces[net], key=lambda node: (piece_caps.get(node, 0.0), node))

    placed = collections.defaultdict(float)
    for (first, second), value in net_caps.items():
        if ground in (first, second):
            net = second if first == ground else first
            members = pieces.get(net, [net])
            weights = [piece_caps.get(node, 0.0) for node in members]
            total = sum(weights)
            if total <= 0:
                placed[tuple(sorted((main_node(net), ground)))] += value
                continue
            for node, weight in zip(members, weights):
                if weight > 0:
                    placed[tuple(sorted((node, ground)))] += value * weight / total
        else:
            placed[tuple(sorted((main_node(first), main_node(second))))] += value
    return placed


def write_netlist(netlist, ext, lengths, cell, ports, wire_resistance, target, lumped=(), net_caps=None):
    lines = read_netlist(netlist)
    placed = annotate(netlist, ext, lengths, wire_resistance)
    devices = []
    resistors = []
    capacitance = collections.defaultdict(float)
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] in "Cc":
            value = parse_value(words[3])
            first, second = sorted((clean_node(words[1]), clean_node(words[2])))
            if value > 0 and first != second:
                capacitance[(first, second)] += value
            continue
        if words[0][0] in "Rr":
            resistors.append((clean_node(words[1]), clean_node(words[2]), parse_value(words[3])))
            continue
        if words[0][0] not in "Xx":
            raise ExtractError(f"unparsed line in {netlist.name}: {line}")
        nodes = [clean_node(node) for node in split_line(words)[0]]
        device = [words[0]] + nodes + words[1 + len(nodes):]
        if index in placed:
            sa, sb, sd = placed[index]
            device += [f"sa={sa:.4g}", f"sb={sb:.4g}", f"sd={sd:.4g}"]
        devices.append(device)

    if net_caps is not None:
        ground = collections.Counter(node for pair in capacitance for node in pair).most_common(1)[0][0]
        piece_caps = collections.defaultdict(float)
        for (first, second), value in capacitance.items():
            if ground in (first, second):
                piece_caps[second if first == ground else first] += value
        nodes = {node for wire in resistors for node in wire[:2]} | {
            node for device in devices for node in device[1:] if "=" not in node and not node.startswith("sky130_")}
        capacitance = spread_capacitance(net_caps, piece_caps, nodes, ground)

    total = sum(capacitance.values())
    terminals = {node for device in devices for node in device[1:] if "=" not in node and not node.startswith("sky130_")}
    missing = [port for port in ports if port not in terminals and
               not any(port in pair for pair in capacitance) and not any(port in wire[:2] for wire in resistors)]
    if missing:
        raise ExtractError(f"the extraction of {cell} has no node for the ports {' '.join(missing)}")

    if resistors:
        resistors, capacitance, devices = lump_pieces(resistors, capacitance, devices, lumped)
        terminals = {node for device in devices for node in device[1:]
                     if "=" not in node and not node.startswith("sky130_")}

        # Magic's substrate node takes the ground capacitance of every wiring piece.
        ground = collections.Counter(node for pair in capacitance for node in pair).most_common(1)[0][0]
        ground_caps = {}
        coupling = {}
        for (first, second), value in capacitance.items():
            if second == ground:
                ground_caps[first] = ground_caps.get(first, 0.0) + value
            elif first == ground:
                ground_caps[second] = ground_caps.get(second, 0.0) + value
            else:
                coupling[(first, second)] = value
        kept = set(ports) | terminals | {node for pair in coupling for node in pair} | {ground}
        before = len(resistors)
        resistors, ground_caps = reduce_wiring(resistors, ground_caps, kept, ground)
        print(f"extract: {cell}: {before} wire resistors folded to {len(resistors)}")
        capacitance = dict(coupling)
        for node, value in ground_caps.items():
            pair = tuple(sorted((node, ground)))
            capacitance[pair] = capacitance.get(pair, 0.0) + value

    body = [" ".join(device) for device in devices]
    body += [f"Rw{number} {first} {second} {value:.6g}" for number, (first, second, value) in enumerate(resistors)]
    body += [f"Cw{number} {first} {second} {value:.6g}"
             for number, ((first, second), value) in enumerate(sorted(capacitance.items()))]
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w") as out:
        out.write(f"* {cell}, extracted by Magic, with the drawn diffusion lengths (written by lovage.extract)\n")
        out.write(f".subckt {cell} {' '.join(ports)}\n")
        out.write("\n".join(body) + "\n")
        out.write(f".ends {cell}\n")
    return len(placed), total


def reduce_wiring(resistors, ground_caps, kept, ground, most=16):
    """Fold the inner nodes of the wiring into their neighbours.

    A node that no device, port or coupling capacitor touches is removed by the star-mesh transform, which keeps
    the resistance between every pair of remaining nodes exact; its capacitance to ground is shared out among its
    neighbours by conductance. Its time constant (a few fF on a few ohm) is four decades under a 2.44 GHz period.
    Nodes go fewest neighbours first, and none with more than `most`, so a row of many terminals does not fill in."""
    conductance = collections.defaultdict(dict)
    for first, second, value in resistors:
        if first == second:
            continue
        if value <= 0:
            raise ExtractError(f"a wire resistor of {value} ohm between {first} and {second}")
        conductance[first][second] = conductance[first].get(second, 0.0) + 1.0 / value
        conductance[second][first] = conductance[second].get(first, 0.0) + 1.0 / value
    capacitance = collections.defaultdict(float, ground_caps)

    queue = [(len(neighbours), node) for node, neighbours in conductance.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        neighbours = conductance.get(node)
        if neighbours is None or degree != len(neighbours):
            continue
        if degree > most:
            break
        total = sum(neighbours.values())
        items = list(neighbours.items())
        for index, (first, g_first) in enumerate(items):
            del conductance[first][node]
            capacitance[first] += capacitance[node] * g_first / total
            for second, g_second in items[index + 1:]:
                added = g_first * g_second / total
                conductance[first][second] = conductance[first].get(second, 0.0) + added
                conductance[second][first] = conductance[second].get(first, 0.0) + added
        del conductance[node]
        capacitance.pop(node, None)
        for first, _ in items:
            if first not in kept:
                heapq.heappush(queue, (len(conductance[first]), first))

    remaining = []
    for first in sorted(conductance):
        for second, value in sorted(conductance[first].items()):
            if first < second:
                remaining.append((first, second, 1.0 / value))
    ground_left = {node: value for node, value in capacitance.items() if value > 0 and node != ground}
    return remaining, ground_left


# Blocks in place of their parts of a larger cell

def block_offsets(gds, cell):
    """Each placed block's use id with its cell name, its origin in Magic units and whether it is upright."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} holds no cell {cell}")
    offsets = {}
    for instance in top.each_inst():
        name = instance.property(61)
        if name is None:
            continue
        trans = instance.trans
        scale = layout.dbu / MAGIC_UNIT_UM
        offsets[str(name)] = (layout.cell(instance.cell_index).name, round(trans.disp.x * scale),
                              round(trans.disp.y * scale), trans.rot == 0 and not trans.is_mirror())
    return offsets


def shift_name(name, dx, dy):
    """An unlabelled net's name (a_X_Y) moved by a block's origin."""
    match = re.fullmatch(r"a_(n?\d+)_(n?\d+)", name)
    if not match:
        return None
    x, y = (int(text.replace("n", "-")) for text in match.groups())
    return f"a_{x + dx}_{y + dy}#".replace("-", "n")


def device_key(model, nets, parameters):
    """What two extractions of one device share: its model, nets and size."""
    size = {}
    for word in parameters:
        name, _, value = word.partition("=")
        if name in ("w", "l", "m", "mult"):
            size[name] = round(parse_value(value), 4)
    if "fet" in model and len(nets) == 4:
        drain, gate, source, bulk = nets
        connection = (gate, frozenset((drain, source)), bulk)
    else:
        connection = tuple(nets)
    return (model, connection, tuple(sorted(size.items())))


def read_block(path):
    """Ports, devices, wire resistors and capacitors of a netlist that lovage.extract wrote."""
    ports, devices, resistors, capacitors = None, [], [], []
    for line in read_netlist(path):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".ends", ".end"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Rr":
            resistors.append((words[0], words[1], words[2], words[3]))
        elif words[0][0] in "Cc":
            capacitors.append((words[1], words[2], parse_value(words[3])))
        elif words[0][0] in "Xx":
            devices.append(words)
        else:
            raise ExtractError(f"unparsed line in {path}: {line}")
    if ports is None:
        raise ExtractError(f"{path} holds no .subckt line")
    return ports, devices, resistors, capacitors


def replace_blocks(netlist, ext, lengths, cell, ports, blocks, offsets, target):
    """Write the cell's flat netlist with each named block's own netlist in place of its part.

    blocks maps a use id to the block's netlist. Every node of a block takes the use id as a prefix, as the
    schematic's instance path reads, except its ports' nodes, which take the cell's net. The cell's
    capacitance between two nets, less what the block's own netlist holds between them, stays. Where the cell
    holds less than the block (wiring above a block shields it), the block's capacitors between those nets are
    scaled down to the cell's figure."""
    find = name_sets(ext)
    lines = read_netlist(netlist)
    placed = annotate(netlist, ext, lengths, False)

    # cell nets and their names in the written netlist
    port_sets = {find(port): port for port in ports}
    cell_devices, cell_caps = [], collections.defaultdict(float)
    names = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] in "Cc":
            first, second = sorted((find(words[1]), find(words[2])))
            value = parse_value(words[3])
            if first != second and value > 0:
                cell_caps[(first, second)] += value
            for word in words[1:3]:
                names.setdefault(find(word), word)
        elif words[0][0] in "Xx":
            nodes, model, parameters = split_line(words)
            for word in nodes:
                names.setdefault(find(word), word)
            cell_devices.append((index, words[0], [find(node) for node in nodes], model, parameters))
        else:
            raise ExtractError(f"unparsed line in {netlist.name}: {line}")
    missing = [port for port in ports if find(port) not in names]
    if missing:
        raise ExtractError(f"the extraction of {cell} has no node for the ports {' '.join(missing)}")

    def cell_name(net):
        return port_sets.get(net) or names[net].replace("#", "")

    # each block's nets in the cell
    written_devices, written_wires, written_caps = [], [], collections.defaultdict(float)
    owned = {}
    block_caps = collections.defaultdict(float)
    block_pieces = []
    remove = collections.Counter()
    for use, path in blocks.items():
        if use not in offsets:
            raise ExtractError(f"{cell} places no block with the use id {use}")
        block_cell, dx, dy, upright = offsets[use]
        if not upright:
            raise ExtractError(f"block {use} is rotated or mirrored, which its unlabelled net names do not follow")
        block_ports, devices, resistors, capacitors = read_block(path)
        nodes = {node for device in devices for node in split_line(device)[0]}
        nodes |= {node for wire in resistors for node in wire[1:3]} | {node for cap in capacitors for node in cap[:2]}

        def cell_net(net):
            if net in block_ports:
                name = f"{use}.{net}"
            else:
                name = shift_name(net, dx, dy) or f"{use}.{net}"
            if find(name) not in names:
                raise ExtractError(f"{block_cell}'s net {net} has no node in {cell} (looked for {name})")
            return find(name)

        # main node of each inner net, where the cell's capacitance to it lands
        pieces = collections.defaultdict(list)
        for node in nodes:
            pieces[net_of(node)].append(node)
        for net, members in pieces.items():
            if net not in block_ports:
                owned[cell_net(net)] = f"{use}.{net if net in members else min(members)}"

        # A port's pieces keep the cell's net name in front, as every piece of a net does.
        def rename(node):
            net = net_of(node)
            if net in block_ports:
                outer = cell_name(cell_net(net))
                return outer if node == net else f"{outer}__{use}_{node[len(net) + 2:]}"
            return f"{use}.{node}"

        for words in devices:
            nodes_here, model, parameters = split_line(words)
            remove[device_key(model, [cell_net(net_of(node)) for node in nodes_here], parameters)] += 1
            written_devices.append(" ".join([f"X{use}_{words[0][1:]}"] + [rename(node) for node in nodes_here]
                                            + [model] + parameters))
        for name, first, second, value in resistors:
            written_wires.append(f"R{use}_{name[1:]} {rename(first)} {rename(second)} {value}")
        for first, second, value in capacitors:
            pair = tuple(sorted((cell_net(net_of(first)), cell_net(net_of(second)))))
            block_pieces.append((pair, tuple(sorted((rename(first), rename(second)))), value))
            if pair[0] != pair[1]:
                block_caps[pair] += value

    # the cell's own devices, less those that a block's netlist now holds
    kept = []
    for index, name, nets, model, parameters in cell_devices:
        key = device_key(model, nets, parameters)
        if remove[key] > 0:
            remove[key] -= 1
            continue
        if any(net in owned for net in nets):
            raise ExtractError(f"{name} of {cell} touches a block's inner net but matches none of its devices")
        words = [name] + [cell_name(net) for net in nets] + [model] + parameters
        if index in placed:
            sa, sb, sd = placed[index]
            words += [f"sa={sa:.4g}", f"sb={sb:.4g}", f"sd={sd:.4g}"]
        kept.append(" ".join(words))
    unmatched = sum(remove.values())
    if unmatched:
        raise ExtractError(f"{unmatched} block devices have no counterpart in {cell}'s extraction")

    # the blocks' capacitance, no more than the cell's between the same nets
    dropped = 0.0
    for pair, nodes, value in block_pieces:
        share = 1.0
        if pair[0] != pair[1] and block_caps[pair] > cell_caps.get(pair, 0.0):
            share = cell_caps.get(pair, 0.0) / block_caps[pair]
        written_caps[nodes] += value * share
        dropped += value * (1.0 - share)

    # the cell's capacitance beyond the blocks' own
    for pair, value in cell_caps.items():
        extra = value - block_caps.get(pair, 0.0)
        if extra > 0:
            first, second = (owned.get(net) or cell_name(net) for net in pair)
            written_caps[tuple(sorted((first, second)))] += extra

    total = sum(written_caps.values())
    body = kept + written_devices + written_wires
    body += [f"Cw{number} {first} {second} {value:.6g}"
             for number, ((first, second), value) in enumerate(sorted(written_caps.items()))]
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w") as out:
        out.write(f"* {cell}, extracted by Magic with {', '.join(blocks)} from their own netlists, "
                  f"with the drawn diffusion lengths (written by lovage.extract)\n")
        out.write(f".subckt {cell} {' '.join(ports)}\n")
        out.write("\n".join(body) + "\n")
        out.write(f".ends {cell}\n")
    return len(placed), total, dropped, sum(cell_caps.values())


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise ExtractError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract a drawn cell and write its drawn diffusion lengths")
    parser.add_argument("cell")
    parser.add_argument("--gds", default=None)
    parser.add_argument("--schematic", default=None)
    parser.add_argument("--rc", action="store_true", help="extract wire resistance too")
    parser.add_argument("--lump", nargs="*", default=[], help="nets held as one node in the RC view")
    parser.add_argument("--blocks", nargs="*", default=[], metavar="USE=NETLIST",
                        help="placed blocks simulated from their own netlists")
    parser.add_argument("--out", default="build/netlists")
    args = parser.parse_args(argv)

    gds = Path(args.gds or f"build/layout/{args.cell}.gds")
    schematic = Path(args.schematic or f"cells/{args.cell}.spice")
    folder = Path("build/extract") / args.cell
    print(f"extract: {args.cell} from {gds}, {'wire resistance and capacitance' if args.rc else 'capacitance'}")
    try:
        if args.blocks:
            return macro(args, gds, schematic, folder)
        netlist, ext = run_magic(gds, args.cell, folder / ("rc" if args.rc else "c"), args.rc)
        net_caps = None
        if args.rc:
            capacitance_netlist, _ = run_magic(gds, args.cell, folder / "c", False)
            net_caps = net_capacitance(capacitance_netlist)
        lengths = gate_lengths(gds, args.cell)
        target = Path(args.out) / f"{args.cell}.spice"
        count, total = write_netlist(netlist, ext, lengths, args.cell, schematic_ports(schematic, args.cell),
                                     args.rc, target, set(args.lump), net_caps)
    except (ExtractError, subprocess.SubprocessError, OSError) as error:
        print(f"extract: {args.cell}: {error}")
        return 1
    print(f"extract: {args.cell}: {count} MOSFETs given their drawn lengths, {total * 1e12:.3f} pF of wiring, "
          f"wrote {target}")
    return 0


def macro(args, gds, schematic, folder):
    blocks = {}
    for item in args.blocks:
        use, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            raise ExtractError(f"no netlist for the block {item}")
        blocks[use] = Path(path)
    netlist, ext = run_magic(gds, args.cell, folder / "c", False)
    target = Path(args.out) / f"{args.cell}.spice"
    count, total, dropped, magic_total = replace_blocks(
        netlist, ext, gate_lengths(gds, args.cell), args.cell, schematic_ports(schematic, args.cell), blocks,
        block_offsets(gds, args.cell), target)
    print(f"extract: {args.cell}: {' '.join(blocks)} from their own netlists, {count} MOSFETs "
          f"with their drawn lengths, {total * 1e12:.3f} pF of wiring against {magic_total * 1e12:.3f} pF "
          f"in Magic's, the blocks' own {dropped * 1e15:.2f} fF lower where the cell shields them, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
