"""CDL netlist of the macro"""

import sys
from pathlib import Path

from lovage import MeasureError
from lovage.netlist import lines

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ["cells/lna_core.spice", "cells/lna_bias.spice", "cells/lna_bypass.spice", "cells/lna.spice"]
COIL_MODEL = "cells/ld_coil.spice"
COIL = "ld_coil"
MACRO = "lna"
TOP = "lna_assembly"
KIT_PREFIX = "sky130_fd_pr__"
WIDTH = 100

# pin directions, as *.PININFO spells them
DIRECTIONS = {
    "lna_core": {"gate": "I", "src": "B", "tank": "B", "out": "O", "ibias": "I", "lp": "I", "lp_n": "I",
                 "vss": "B", "sub": "B"},
    "lna_bias": {"en": "I", "lp": "I", "ibias": "O", "vdd": "B", "vss": "B"},
    "lna_bypass": {"gate": "B", "tank": "B", "rpar_return": "B", "en": "I", "bypass": "I", "lp": "I",
                   "en_core": "O", "lp_core": "O", "lp_core_n": "O", "vdd": "B", "vss": "B", "sub": "B"},
    "lna": {"rfin": "I", "rfsrc": "B", "rfout": "O", "rfgnd": "B", "en": "I", "bypass": "I", "lp": "I",
            "vdd": "B", "vss": "B", "tank": "B", "vddl": "B"},
    "ld_coil": {"a": "B", "b": "B", "sub": "B"},
    "lna_assembly": {"rfin": "I", "rfsrc": "B", "rfout": "O", "rfgnd": "B", "en": "I", "bypass": "I", "lp": "I",
                     "vdd": "B", "vss": "B"},
}

# The drawn coil joins tank to vddl over the vss substrate, as the level above places its model.
ASSEMBLY = [("xmacro", ["rfin", "rfsrc", "rfout", "rfgnd", "en", "bypass", "lp", "vdd", "vss", "tank", "vddl"], MACRO),
            ("xld", ["tank", "vddl", "vss"], COIL)]


class Subcircuit:
    def __init__(self, name, pins, source):
        self.name = name
        self.pins = pins
        self.source = source
        self.instances = []


def is_parameter(word):
    return "=" in word


def read_schematic(path):
    """Subcircuits of one schematic, each with its instances as (name, nodes, cell, parameters)."""
    found = []
    current = None
    for line in lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{path}: .subckt {words[1]} inside {current.name}")
            if any(is_parameter(word) for word in words[2:]):
                raise MeasureError(f"{path}: {words[1]} takes parameters, which a CDL netlist cannot carry")
            current = Subcircuit(words[1], words[2:], path)
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends outside a subcircuit")
            found.append(current)
            current = None
        elif current is None:
            raise MeasureError(f"{path}: '{line}' outside a subcircuit")
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if not is_parameter(word)]
            parameters = [word for word in words[1:] if is_parameter(word)]
            current.instances.append((words[0], nodes[:-1], nodes[-1], parameters))
        else:
            raise MeasureError(f"{path}: {words[0]} in {current.name} is no kit device or block")
    if current is not None:
        raise MeasureError(f"{path}: {current.name} has no .ends")
    return found


def coil_pins(path):
    """Pins of the coil model's subcircuit, ahead of its parameters."""
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == COIL:
            return [word for word in words[2:] if not is_parameter(word)]
    raise MeasureError(f"{path}: no .subckt {COIL}")


def check(subcircuits):
    """Refuse an instance of an unknown cell, a wrong pin count or a pin without a direction."""
    known = {subcircuit.name: subcircuit for subcircuit in subcircuits}
    for subcircuit in subcircuits:
        directions = DIRECTIONS.get(subcircuit.name)
        if directions is None or set(directions) != set(subcircuit.pins):
            raise MeasureError(f"{subcircuit.source}: the pin directions of {subcircuit.name} are not those of its pins")
        for name, nodes, cell, _ in subcircuit.instances:
            if cell.startswith(KIT_PREFIX):
                continue
            if cell not in known:
                raise MeasureError(f"{subcircuit.source}: {name} in {subcircuit.name} is a {cell}, which the CDL does not hold")
            if len(nodes) != len(known[cell].pins):
                raise MeasureError(f"{subcircuit.source}: {name} gives {cell} {len(nodes)} nodes for {len(known[cell].pins)} pins")


def wrap(words):
    """One CDL line, continued with + past the width."""
    result = [words[0]]
    for word in words[1:]:
        if len(result[-1]) + 1 + len(word) > WIDTH:
            result.append("+ " + word)
        else:
            result[-1] += " " + word
    return result


def subcircuit_lines(subcircuit, comment=None):
    text = [f"* {subcircuit.name}"]
    if comment:
        text += [f"* {line}" for line in comment]
    text += wrap([".SUBCKT", subcircuit.name, *subcircuit.pins])
    pininfo = [f"{pin}:{DIRECTIONS[subcircuit.name][pin]}" for pin in subcircuit.pins]

    # Keep *.PININFO on one line, because a + line after a comment continues the .SUBCKT line and adds pins.
    text.append(" ".join(["*.PININFO", *pininfo]))
    for name, nodes, cell, parameters in subcircuit.instances:
        text += wrap([name, *nodes, cell, *parameters])
    text += [f".ENDS {subcircuit.name}", ""]
    return text


def subcircuits(root=ROOT):
    """The coil, the blocks, the macro and the assembly, leaves first."""
    coil = Subcircuit(COIL, coil_pins(root / COIL_MODEL), root / COIL_MODEL)
    found = [coil]
    for schematic in SCHEMATICS:
        found += read_schematic(root / schematic)
    top = Subcircuit(TOP, list(DIRECTIONS[TOP]), "the assembly")
    top.instances = [(name, nodes, cell, []) for name, nodes, cell in ASSEMBLY]
    found.append(top)
    check(found)
    return found


def write(target, root=ROOT):
    """Write the CDL netlist of the assembly and return its subcircuits."""
    found = subcircuits(root)
    text = ["* lovage-lna assembly, CDL", "",
            "* Devices are the kit's sky130_fd_pr subcircuits, sized in um as the kit's models take them.", ""]
    for subcircuit in found:
        comment = None
        if subcircuit.name == COIL:
            comment = [f"Its model is {COIL_MODEL}, whose expressions a CDL reader cannot evaluate, so it is",
                       "empty here and the SoC's LVS must treat it as a black box."]
        text += subcircuit_lines(subcircuit, comment)
    Path(target).write_text("\n".join(text))
    return found


def read_cdl(path):
    """Subcircuits of a CDL file as {name: (pins, pininfo, element lines)}.

    A + line continues the last line that is not a comment, as a SPICE reader takes it.
    """
    joined = []
    last = None
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and last is not None:
            joined[last] += " " + raw[1:].strip()
        elif raw.strip():
            joined.append(raw.strip())
            if not raw.startswith("*"):
                last = len(joined) - 1
    found = {}
    current = None
    for line in joined:
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            current = words[1]
            found[current] = (words[2:], {}, [])
        elif words[0].upper() == ".ENDS":
            current = None
        elif current is not None and words[0].upper() == "*.PININFO":
            found[current][1].update(word.split(":", 1) for word in words[1:])
        elif current is not None and not line.startswith("*"):
            found[current][2].append(words)
    return found


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "views" / "lovage_lna.cdl"
    target.parent.mkdir(parents=True, exist_ok=True)
    found = write(target)
    count = sum(len(subcircuit.instances) for subcircuit in found)
    print(f"cdl: {len(found)} subcircuits, {count} instances, wrote {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"cdl: {error}", file=sys.stderr)
        sys.exit(1)
