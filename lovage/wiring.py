"""Wiring resistance of an RC extraction"""

import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from lovage import MeasureError
from lovage.netlist import number

Resistor = namedtuple("Resistor", "name first second ohms")
Device = namedtuple("Device", "name nodes model")

MOSFETS = ("nfet", "pfet")
MIM = "cap_mim"


def net(node):
    """Net of a node, the part of Magic's node name before the double underscore."""
    return node.split("__")[0]


class Network:
    """Resistors and devices of one extracted subcircuit."""

    def __init__(self, ports, resistors, devices):
        self.ports = ports
        self.resistors = resistors
        self.devices = devices

    def mosfets(self, first, second):
        """Transistors whose drain and source lie on the two nets, in either order."""
        pair = {first, second}
        return [device for device in self.devices
                if any(kind in device.model for kind in MOSFETS) and len(device.nodes) == 4
                and {net(device.nodes[0]), net(device.nodes[2])} == pair]

    def gates(self, first, second):
        return [device.nodes[1] for device in self.mosfets(first, second)]

    def channel_ends(self, first, second, on):
        """Drain or source terminals on net on of the transistors between first and second."""
        return [next(node for node in (device.nodes[0], device.nodes[2]) if net(node) == on)
                for device in self.mosfets(first, second)]

    def plate(self, top, bottom, which):
        """Top or bottom plate terminal of the one MIM capacitor between nets top and bottom."""
        found = [device for device in self.devices if MIM in device.model and len(device.nodes) == 2
                 and (net(device.nodes[0]), net(device.nodes[1])) == (top, bottom)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} MIM capacitors from {top} to {bottom}, expected 1")
        return found[0].nodes[0 if which == "top" else 1]

    def _component(self, port):
        """Nodes joined to port through resistors, with port first."""
        neighbours = {}
        for resistor in self.resistors:
            neighbours.setdefault(resistor.first, []).append(resistor.second)
            neighbours.setdefault(resistor.second, []).append(resistor.first)
        if port not in neighbours:
            raise MeasureError(f"node {port} has no resistor")
        order = [port]
        seen = {port}
        for node in order:
            for other in neighbours[node]:
                if other not in seen:
                    seen.add(other)
                    order.append(other)
        return order

    def _conductance(self, index):
        size = max(index.values()) + 1
        matrix = np.zeros((size, size))
        for resistor in self.resistors:
            if resistor.first not in index:
                continue
            a, b = index[resistor.first], index[resistor.second]
            if a == b:
                continue
            conductance = 1.0 / resistor.ohms
            matrix[a, a] += conductance
            matrix[b, b] += conductance
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance
        return matrix

    def resistance(self, port, terminals):
        """Effective resistance from port to the terminals tied together."""
        terminals = set(terminals)
        if not terminals:
            raise MeasureError(f"no terminals to measure from {port}")
        if port in terminals:
            return 0.0
        nodes = self._component(port)
        missing = terminals - set(nodes)
        if missing:
            raise MeasureError(f"{len(missing)} terminals not joined to {port}, such as {sorted(missing)[0]}")

        # Fold the terminals into one node and ground it, then drive 1 A into port.
        index = {}
        for node in nodes:
            if node not in terminals:
                index[node] = len(index) + 1
        for node in terminals:
            index[node] = 0
        matrix = self._conductance(index)[1:, 1:]
        drive = np.zeros(len(matrix))
        drive[index[port] - 1] = 1.0
        return float(np.linalg.solve(matrix, drive)[index[port] - 1])

    def shared_drops(self, port, terminals):
        """Voltage at each terminal per ampere into port, the current shared equally by the terminals."""
        terminals = list(dict.fromkeys(terminals))
        if not terminals:
            raise MeasureError(f"no terminals to measure from {port}")
        nodes = self._component(port)
        missing = set(terminals) - set(nodes)
        if missing:
            raise MeasureError(f"{len(missing)} terminals not joined to {port}, such as {sorted(missing)[0]}")

        # Ground port and draw an equal share of 1 A out of each terminal.
        index = {node: position for position, node in enumerate(nodes)}
        matrix = self._conductance(index)[1:, 1:]
        drive = np.zeros(len(matrix))
        for node in terminals:
            if node != port:
                drive[index[node] - 1] = 1.0 / len(terminals)
        voltage = np.linalg.solve(matrix, drive)
        return {node: 0.0 if node == port else float(voltage[index[node] - 1]) for node in terminals}

    def own_resistance(self, terminals):
        """The terminals' first resistors, each from a terminal to a node that is none, all in parallel.

        In Magic's network these are the devices' own contacts, diffusion and gate poly, which no wiring
        can lower.
        """
        terminals = set(terminals)
        conductance = sum(1.0 / resistor.ohms for resistor in self.resistors
                          if (resistor.first in terminals) != (resistor.second in terminals))
        if conductance == 0:
            raise MeasureError("no resistor reaches the terminals")
        return 1.0 / conductance


def read(path):
    """Ports, wire resistors and devices of the first subcircuit in a Magic RC netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports = None
    resistors = []
    devices = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                break
            ports = fields[2:]
        elif head == ".ends":
            break
        elif ports is None:
            continue
        elif head.startswith("r"):
            if len(fields) < 4:
                raise MeasureError(f"{path}: resistor line '{line}' is short")
            ohms = number(fields[3])
            if not ohms > 0:
                raise MeasureError(f"{path}: resistor {fields[0]} of {fields[3]} ohm")
            resistors.append(Resistor(fields[0], fields[1], fields[2], ohms))
        elif head.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if len(names) < 2:
                raise MeasureError(f"{path}: device line '{line}' has no nodes")
            devices.append(Device(fields[0], names[:-1], names[-1]))
    if ports is None:
        raise MeasureError(f"{path}: no .subckt")
    if not resistors:
        raise MeasureError(f"{path}: no wire resistors, so not an RC extraction")
    return Network(ports, resistors, devices)


# budgets of the drawn core, ohm
BUDGETS = (
    ("gate pin to M1's gates tied, beyond the fingers", 1.0),
    ("ibias pin to M2's gates tied, beyond the fingers", 1.0),
    ("src pin to M1's worst source finger, equal shares", 0.5),
    ("vss pin to Ccas bottom plate", 3.0),
    ("vss pin to Cb bottom plate", 3.0),
    ("vss pin to C2 bottom plate", 3.0),
    ("out pin to C1 bottom plate", 3.0),
    ("tank pin to C1 top plate", 3.0),
)


def core_budgets(network):
    """Each budget's figure in ohm, in the order of BUDGETS, and notes on the gate figures."""
    fingers = network.mosfets("mid", "src")
    if len(fingers) != 136:
        raise MeasureError(f"{len(fingers)} fingers of M1, expected 136")
    figures, notes = [], []
    for port, pair in (("gate", ("mid", "src")), ("ibias", ("tank", "mid"))):
        gates = network.gates(*pair)
        tied = network.resistance(port, gates)
        own = network.own_resistance(gates)
        figures.append(tied - own)
        notes.append(f"{port} pin to the gates tied: {tied:.3f} ohm, {own:.3f} ohm of it in the fingers' own contacts and poly")
    sources = network.channel_ends("mid", "src", "src")
    drops = network.shared_drops("src", sources)
    figures.append(max(drops.values()))
    notes.append(f"src pin to M1's sources tied: {network.resistance('src', sources):.3f} ohm, "
                 f"equal-share drops {min(drops.values()):.3f} to {max(drops.values()):.3f} ohm")
    for port, top, bottom, which in (("vss", "ibias", "vss", "bottom"), ("vss", "vbias", "vss", "bottom"),
                                     ("vss", "c2_mid", "vss", "bottom"), ("out", "tank", "out", "bottom"),
                                     ("tank", "tank", "out", "top")):
        figures.append(network.resistance(port, [network.plate(top, bottom, which)]))
    return figures, notes


def say(message, stream=sys.stdout):
    print(f"lovage.wiring: {message}", file=stream, flush=True)


def main(argv):
    if len(argv) > 1:
        say("usage: python3 -m lovage.wiring [RC_NETLIST]", sys.stderr)
        return 2
    path = Path(argv[0] if argv else "build/netlists/lna_core.spice")
    try:
        say(f"reading {path}")
        network = read(path)
        say(f"{len(network.resistors)} resistors, {len(network.devices)} devices")
        figures, notes = core_budgets(network)
    except MeasureError as error:
        say(str(error), sys.stderr)
        return 1
    for note in notes:
        say(note)
    for (name, limit), ohms in zip(BUDGETS, figures):
        verdict = "within" if ohms <= limit else "over"
        say(f"{name}: {ohms:.3f} ohm, {verdict} {limit:g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
