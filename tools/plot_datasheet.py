"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import basq_measure  # noqa: E402


def wake(args):
    data = basq_measure.read_wrdata(args.run, ["pd", "ready", "dvalid", "vs", "th1", "mid", "th2"])
    time = [1e6 * when for when in data["time"]]
    release = basq_measure.crossings(data["time"], data["pd"], args.vdd / 2, rising=False)
    if len(release) != 1:
        raise basq_measure.MeasureError(f"{len(release)} releases of PD, expected one")

    figure, (logic, levels) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                           gridspec_kw={"height_ratios": [1, 2]})
    for offset, name in enumerate(("dvalid", "ready", "pd")):
        logic.plot(time, [offset * 1.2 + value / args.vdd for value in data[name]], linewidth=0.9)
        logic.text(time[0] - 0.2, offset * 1.2 + 0.3, name.upper(), ha="right", fontsize=8)
    logic.set_yticks([])

    for name, label in (("th1", "V_TH1"), ("mid", "V_MID"), ("th2", "V_TH2"), ("vs", "VS")):
        levels.plot(time, data[name], linewidth=0.8, label=label)
    levels.set_ylim(0.7, 1.5)
    levels.set_ylabel("V")
    levels.set_xlabel("time (us)")
    levels.legend(fontsize=7, loc="lower right")
    for axis in (logic, levels):
        axis.axvline(1e6 * release[0], color="grey", linewidth=0.5)
        axis.grid(linewidth=0.3)
    if args.title:
        logic.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)


def thresholds(args):
    runs = []
    for item in args.run.split(","):
        corner, _, path = item.partition("=")
        if not path:
            raise basq_measure.MeasureError(f"{item}: expected CORNER=PATH")
        frames = basq_measure.analyse(basq_measure.load_run(path, basq_measure.optional_columns(path)), args.vdd)
        runs.append((corner, frames))

    figure, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.4), sharey=True, squeeze=False)
    for axis, (corner, frames) in zip(axes[0], runs):
        for frame in frames:
            for cycle, errors in enumerate(frame["cycle_errors_lsb"], start=1):
                for offset, (error, marker) in enumerate(zip(errors, "^os")):
                    axis.plot(cycle + 0.12 * (offset - 1), error, marker, markersize=3,
                              color=f"C{offset}", label=None)
        axis.axhline(0.5, color="red", linewidth=0.8)
        axis.axhline(-0.5, color="red", linewidth=0.8)
        axis.set_xticks([1, 2, 3, 4])
        axis.set_xlabel("cycle")
        axis.set_title(corner, fontsize=9)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("threshold error (LSB)")
    for offset, (name, marker) in enumerate(zip(("V_TH1", "V_MID", "V_TH2"), "^os")):
        axes[0][-1].plot([], [], marker, color=f"C{offset}", label=name)
    axes[0][-1].legend(fontsize=7, loc="lower right")
    axes[0][0].set_ylim(-0.6, 0.6)
    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)


FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def power(args):
    figures = read_figures(args.run)
    parts = [("analog", "analog_mw"), ("controller", "logic_mw"), ("references", "reference_mw")]
    missing = [name for _, name in parts + [("total", "total_mw")] if name not in figures]
    if missing:
        raise basq_measure.MeasureError(f"{args.run}: no {', '.join(missing)}")
    values = [figures[name] for _, name in parts]

    figure, axis = plt.subplots(figsize=(5, 3))
    labels = [label for label, _ in parts] + ["total"]
    values.append(figures["total_mw"])
    axis.bar(labels, values, color=["C0", "C1", "C2", "grey"])
    for index, value in enumerate(values):
        axis.text(index, value + 0.02, f"{value:.3f}", ha="center", fontsize=8)
    axis.axhline(1.2, color="red", linewidth=1)
    axis.text(3.4, 1.22, "limit 1.2 mW", color="red", ha="right", fontsize=8)
    axis.set_ylim(0, 1.35)
    axis.set_ylabel("mW at 500 kS/s")
    if args.title:
        axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["wake", "power", "thresholds"])
    parser.add_argument("run", help="wake: its levels.txt; power: its run.log; thresholds: CORNER=levels.txt,...")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        {"wake": wake, "power": power, "thresholds": thresholds}[args.plot](args)
    except (OSError, basq_measure.MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
