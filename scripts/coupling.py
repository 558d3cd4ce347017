"""Extracted HIT-to-IN coupling capacitance"""

import argparse
import os
import re
import sys

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_value(text):
    """Value of a SPICE number such as 0.5f, 1.2e-16 or 3meg."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def coupling(text, cell, first, second):
    """Sum in farads of the capacitors between two nets of one subcircuit."""
    body = None
    ports = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = []
            ports = [w.lower() for w in words[2:] if "=" not in w]
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    else:
        if body is None:
            raise NetlistError(f"no subcircuit {cell} in the netlist")
        raise NetlistError(f"subcircuit {cell} has no .ends")

    # check that both nets are ports and that wiring capacitance is there at all
    for net in (first, second):
        if net.lower() not in ports:
            raise NetlistError(f"{net} is not a port of {cell}")
    capacitors = [words for words in body if words[0][0].lower() == "c"]
    if not capacitors:
        raise NetlistError(f"{cell} holds no capacitor, so it is not an extracted netlist")

    # sum the capacitors that join the two nets, in either order
    pair = {first.lower(), second.lower()}
    total = 0.0
    for words in capacitors:
        if len(words) < 4:
            raise NetlistError(f"capacitor {words[0]} has no value")
        value = spice_value(words[3])
        if {words[1].lower(), words[2].lower()} == pair:
            total += value
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="pixel")
    parser.add_argument("--nets", nargs=2, default=["HIT", "IN"])
    args = parser.parse_args()
    if not args.netlist:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1

    print(f"coupling: reading {args.netlist}", file=sys.stderr)
    try:
        with open(args.netlist) as handle:
            farads = coupling(handle.read(), args.cell, *args.nets)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    name = "_".join(net.lower() for net in args.nets)
    print(f"{name}_ff = {farads * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
