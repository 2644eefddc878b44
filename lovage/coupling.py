"""Gate-to-tank coupling of an extracted netlist"""

import argparse
import os
import sys

from lovage import MeasureError
from lovage.netlist import lines, number


def net(node):
    """Net of a node, the part of its name before the double underscore of an RC piece."""
    return node.split("__")[0].lower()


def coupling(path, first, second):
    """Total capacitance in farads between two nets, and the number of capacitors that make it."""
    first, second = first.lower(), second.lower()
    nets, total, count = set(), 0.0, 0
    for line in lines(path):
        fields = line.split()
        if line.lower().startswith((".subckt", ".ends", ".")) or len(fields) < 4:
            if line.lower().startswith(".subckt"):
                nets.update(net(node) for node in fields[2:])
            continue
        nets.update(net(node) for node in fields[1:3])
        if fields[0][0].lower() != "c":
            continue
        if {net(fields[1]), net(fields[2])} == {first, second}:
            total += number(fields[3])
            count += 1
    missing = [name for name in (first, second) if name not in nets]
    if missing:
        raise MeasureError(f"{path}: no net {' or '.join(missing)}")
    return total, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the capacitors between the gate and tank nets of an extracted netlist")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--gate", default="gate", help="net of the input device's gate")
    parser.add_argument("--tank", default="tank", help="net of the drain tank")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        farads, count = coupling(args.netlist, args.gate, args.tank)
    except (MeasureError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling: {count} capacitors between {args.gate} and {args.tank} in {args.netlist}", file=sys.stderr)
    print(f"gate_tank_ff = {farads * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
