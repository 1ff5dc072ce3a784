"""Net names within one SPICE subcircuit that differ only in case.

ngspice folds every name to lower case, so a local net "pd" beside a port "PD" is one node:
a driver written as "XD PD pd pd_b ..." has its input shorted to its output.
"""

import re
import sys


class NetcaseError(Exception):
    pass


def collisions(text):
    """(subcircuit, names) for every set of names in one subcircuit that fold to one node."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    current, names = None, set()

    def close():
        folded = {}
        for name in names:
            folded.setdefault(name.lower(), set()).add(name)
        for group in folded.values():
            if len(group) > 1:
                found.append((current, sorted(group)))

    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetcaseError(f"subcircuit {words[1]} opens inside {current}")
            current, names = words[1], {w for w in words[2:] if "=" not in w}
        elif head == ".ends":
            if current is None:
                raise NetcaseError(".ends without .subckt")
            close()
            current, names = None, set()
        elif current is not None and head[0] in "xmcrdlvie":
            nodes = [w for w in words[1:] if "=" not in w]
            # the last word of an instance is its model or subcircuit, the rest are nodes
            # (a value such as 10f after a capacitor's nodes is no name either)
            if head[0] == "x":
                nodes = nodes[:-1]
            elif head[0] in "crlvi":
                nodes = nodes[:2]
            elif head[0] == "m":
                nodes = nodes[:4]
            elif head[0] == "d":
                nodes = nodes[:2]
            names |= set(nodes)
    if current is not None:
        raise NetcaseError(f"subcircuit {current} has no .ends")
    return found


def main(argv):
    if not argv:
        print("usage: netcase.py FILE...", file=sys.stderr)
        return 2
    bad = 0
    for path in argv:
        try:
            with open(path) as handle:
                text = handle.read()
            for subckt, group in collisions(text):
                print(f"{path}: {subckt}: {' and '.join(group)} are one node in ngspice")
                bad += 1
        except (OSError, NetcaseError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
