"""Plot one frame's switch controls from a convert run (controls.txt)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINES = [
    ("sample", "xbasq.sample"), ("autozero", "xbasq.az"), ("reference", "xbasq.refsw"),
    ("strobe", "xbasq.strobe"), ("share left", "xbasq.sh0"), ("share right", "xbasq.sh1"),
    ("share up", "xbasq.sh2"), ("mid left", "xbasq.midsel0"), ("mid right", "xbasq.midsel1"),
    ("write left a", "xbasq.wr0"), ("write left b", "xbasq.wr1"), ("write up hi", "xbasq.wr4"),
    ("write up lo", "xbasq.wr5"), ("source left a", "xbasq.src0"), ("source left b", "xbasq.src1"),
    ("source up hi", "xbasq.src4"), ("source up lo", "xbasq.src5"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("controls")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=2.14525e-6, help="frame start in s")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    with open(args.controls) as handle:
        header = [name.lower() for name in handle.readline().split()]
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    missing = [column for _, column in LINES if column not in header]
    if missing or not rows:
        print(f"plot_frame: {args.controls} lacks {', '.join(missing) or 'data'}", file=sys.stderr)
        return 1

    period = 31.25e-9
    start, stop = args.start - 2 * period, args.start + 66 * period
    picked = [row for row in rows if start <= row[0] <= stop]
    edges = [(row[0] - args.start) / period for row in picked]

    figure, axis = plt.subplots(figsize=(9, 6))
    for index, (label, column) in enumerate(LINES):
        values = [row[header.index(column)] for row in picked]
        top = max(max(values), 1e-3)
        offset = len(LINES) - 1 - index
        axis.plot(edges, [offset + 0.8 * value / top for value in values], linewidth=0.9)
        axis.text(-3, offset + 0.2, label, ha="right", fontsize=7)
    axis.set_xlim(-2, 66)
    axis.set_xticks(range(0, 65, 4))
    axis.set_yticks([])
    axis.grid(axis="x", linewidth=0.3)
    axis.set_xlabel("clock edge of the frame")
    if args.title:
        axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
