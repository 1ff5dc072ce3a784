"""Parasitic capacitance on the charge-sharing nodes of the extracted pair, and its difference."""

import argparse
import os
import re
import sys

CU_FF = 200.0
BLOCKS = (("la", "lb"), ("ra", "rb"))
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE value in farads: 1.5f, 2e-15, 0.3fF."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?f?", text.lower())
    if not match:
        raise NetlistError(f"unreadable capacitance {text}")
    number = float(match.group(1))
    return number * (1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0))


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif head == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


def node_capacitance(body):
    """Total capacitance of the plain capacitors on every node, in fF."""
    total = {}
    for words in body:
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        farads = value(words[3])
        for node in words[1:3]:
            total[node.lower()] = total.get(node.lower(), 0.0) + 1e15 * farads
    return total


def differences(total):
    """(a node, b node, Ca, Cb, difference against Cu in %) for each block."""
    found = []
    for a, b in BLOCKS:
        missing = [node for node in (a, b) if node not in total]
        if missing:
            raise NetlistError(f"no capacitance on {', '.join(missing)}")
        found.append((a, b, total[a], total[b], 100 * (total[a] - total[b]) / CU_FF))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="basq_refpair")
    args = parser.parse_args(argv)

    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("pair_cp: no netlist given and SIGNOFF_NETLIST not set", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            found = differences(node_capacitance(subcircuit(handle.read(), args.cell.lower())))
    except (OSError, NetlistError) as error:
        print(f"pair_cp: {error}", file=sys.stderr)
        return 1

    for a, b, ca, cb, percent in found:
        print(f"# {a} {ca:.3f} fF, {b} {cb:.3f} fF, difference {percent:+.4f} % of Cu ({CU_FF:g} fF)")
    print(f"cp_diff_pct = {max(abs(block[4]) for block in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
