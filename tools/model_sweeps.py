"""Long records on the real-number model at several corners: linearity, spectrum and mismatch."""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import linearity
import model_bench
import sndr
from model_bench import BenchError

ROOT = model_bench.ROOT
LIMITS = os.path.join(ROOT, "signoff", "basq.limits.toml")

# two simulations at once at most, on a shared machine
WORKERS = 2

LINEARITY_POINTS = 16384
SPECTRUM_POINTS = 16384
SPECTRUM_DC_CYCLES = 31
SPECTRUM_NYQUIST_CYCLES = 8191
MISMATCH_POINTS = model_bench.POINTS
MISMATCH_CYCLES = model_bench.DC_CYCLES


def sndr_limit():
    """The specification's least near-DC SNDR on the model."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for row in limits.get("spec", []):
        if row.get("name") == "sndr_dc":
            return float(row["min"])
    raise BenchError(f"{LIMITS}: no sndr_dc row")


def parse_runs(texts):
    """[(corner, parameter file)] from CORNER=PATH arguments, in the order given."""
    runs = []
    for text in texts:
        corner, equals, path = text.partition("=")
        if not equals or not corner or not path:
            raise BenchError(f"--run {text}: expected CORNER=PATH")
        if corner in (known for known, _ in runs):
            raise BenchError(f"--run {text}: corner {corner} given twice")
        runs.append((corner, path))
    return runs


def worst_corner(results, key):
    """The corner whose figure under key is lowest, among those that ran."""
    ran = [(figures[key], corner) for corner, figures in results.items() if figures is not None]
    if not ran:
        raise BenchError("no corner ran")
    return min(ran)[1]


def share_meeting(values, limit):
    """Fraction of the values at or above the limit."""
    if not values:
        raise BenchError("no values")
    return sum(1 for value in values if value >= limit) / len(values)


def corner_line(params):
    """Supply and temperature of a parameter file, as its own lines say."""
    listed = dict(model_bench.read_params(params))
    return f"{listed.get('vdd_v', '?')} V, {listed.get('temp_c', '?')} C"


# Records
def ramp_codes(program, params, work, seed):
    codes = os.path.join(work, "ramp_codes.txt")
    model_bench.run_model(program, params, work, "ramp",
                          ["+mode=ramp", f"+points={LINEARITY_POINTS}", f"+codes={codes}", f"+mismatch_seed={seed}"])
    return sndr.read_codes(codes, LINEARITY_POINTS)


def linearity_corner(program, params, work):
    try:
        return linearity.analyse(ramp_codes(program, params, work, model_bench.MISMATCH_SEED))
    except sndr.RecordError as error:
        raise BenchError(str(error))


def spectrum_corner(program, params, work):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        dc, nyquist = pool.map(lambda record: model_bench.sine_sndr(program, params, work, *record, SPECTRUM_POINTS),
                               [("sine_dc", SPECTRUM_DC_CYCLES), ("sine_nyq", SPECTRUM_NYQUIST_CYCLES)])
    codes = sndr.read_codes(os.path.join(work, "sine_dc_codes.txt"), SPECTRUM_POINTS)
    return {"sndr_dc_db": dc["sndr_db"], "sndr_nyq_db": nyquist["sndr_db"], "enob_dc": dc["enob"],
            "power": sndr.spectrum(codes)}


def mismatch_corner(program, params, work, draws):
    def one(seed):
        label = f"draw{seed:03d}"
        figures = model_bench.sine_sndr(program, params, work, label, MISMATCH_CYCLES, MISMATCH_POINTS, seed)
        os.remove(os.path.join(work, f"{label}_codes.txt"))
        return seed, figures["sndr_db"]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(one, range(1, draws + 1)))
    return {"draws": found}


# Plots
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save_small(figure, path):
    """Writes a figure as a PNG of 32 colours, small enough for the repository."""
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=120)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=32, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)


def plot_linearity(results, path, note):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for corner, figures in results.items():
        if figures is None:
            continue
        upper.plot(list(figures["dnl"]), list(figures["dnl"].values()), linewidth=0.8, label=corner)
        lower.plot(list(figures["inl"]), list(figures["inl"].values()), linewidth=0.8, label=corner)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend()
    upper.set_title(f"BASQ model, code histogram of a slow ramp ({note})", fontsize=9)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_small(figure, path)
    plt.close(figure)


def plot_spectrum(corner, figures, path, note):
    import numpy
    plt = pyplot()
    power = figures["power"]
    rate = 500e3
    frequency = numpy.arange(len(power)) * rate / SPECTRUM_POINTS / 1e3
    full_scale = 2 ** (2 * sndr.CODE_BITS - 3)
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    figure, axis = plt.subplots(figsize=(8, 4))
    axis.plot(frequency[1:], level[1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"BASQ model at {corner}, {SPECTRUM_POINTS} points, SNDR {figures['sndr_dc_db']:.2f} dB ({note})",
                   fontsize=9)
    figure.tight_layout()
    save_small(figure, path)
    plt.close(figure)


# Results
def describe(corner, params, ready):
    if ready:
        return f"{corner}: parameters {params} (a ready file given as MODEL_PARAMS, the same for every corner)"
    return (f"{corner}: parameters {params} (from `signoff sim signoff/basq.toml model --corner {corner} "
            f"--out build/model/{corner}`)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["linearity", "spectrum", "mismatch"])
    parser.add_argument("--run", action="append", required=True, help="CORNER=PARAMETER_FILE, once per corner")
    parser.add_argument("--ready", action="store_true", help="the parameter files are ready files, not corner runs")
    parser.add_argument("--results", required=True, help="results file to write")
    parser.add_argument("--plots", help="folder for the plot")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model", "sweeps"), help="run folders")
    parser.add_argument("--draws", type=int, default=200, help="mismatch draws per corner")
    parser.add_argument("--logs", help="folder of the model bench logs, CORNER.log, quoted when a corner has no parameters")
    args = parser.parse_args(argv)

    try:
        runs = parse_runs(args.run)
        limit = sndr_limit()
    except BenchError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 2

    lines = [f"# BASQ real-number model, {args.kind}; generated by tools/model_sweeps.py"]
    results = {}
    failed = 0
    program = None
    for corner, params in runs:
        lines.append(describe(corner, params, args.ready))
        work = os.path.join(args.work, args.kind, corner)
        os.makedirs(work, exist_ok=True)
        try:
            lines.append(f"{corner}: corner of the parameter file {corner_line(params)}")
            if program is None:
                program = model_bench.compile_model(os.path.join(args.work, args.kind))
            if args.kind == "linearity":
                results[corner] = linearity_corner(program, params, work)
            elif args.kind == "spectrum":
                results[corner] = spectrum_corner(program, params, work)
            else:
                results[corner] = mismatch_corner(program, params, work, args.draws)
        except BenchError as error:
            results[corner] = None
            failed += 1
            lines.append(f"{corner}: failed: {error}")
            log = os.path.join(args.logs or "", f"{corner}.log")
            if args.logs and not os.path.isfile(params) and os.path.isfile(log):
                with open(log) as handle:
                    tail = [line.strip() for line in handle if line.strip()][-1:]
                lines.append(f"{corner}: model bench log {log}: {tail[0] if tail else 'empty'}")
            print(f"model_sweeps: {corner}: {error}", file=sys.stderr)

    note = "ready parameter file" if args.ready else "parameters from the corner's block simulations"
    plot = None
    for corner, figures in results.items():
        if figures is None:
            continue
        if args.kind == "linearity":
            lines.append(f"{corner}: ramp of {LINEARITY_POINTS} points, {figures['hits_per_code']:.1f} hits per code, "
                         f"noise on, mismatch seed {model_bench.MISMATCH_SEED}: DNL {figures['dnl_lsb']:+.3f} LSB, "
                         f"INL {figures['inl_lsb']:+.3f} LSB, missing codes {figures['missing_codes']}")
        elif args.kind == "spectrum":
            lines.append(f"{corner}: {SPECTRUM_POINTS} points, noise on, mismatch seed {model_bench.MISMATCH_SEED}: "
                         f"SNDR {figures['sndr_dc_db']:.2f} dB near DC ({SPECTRUM_DC_CYCLES} cycles), "
                         f"{figures['sndr_nyq_db']:.2f} dB near Nyquist ({SPECTRUM_NYQUIST_CYCLES} cycles)")
        else:
            values = [value for _, value in figures["draws"]]
            worst_seed, worst_value = min(figures["draws"], key=lambda draw: draw[1])
            share = share_meeting(values, limit)
            lines.append(f"{corner}: {len(values)} mismatch draws (seeds 1 to {len(values)}), {MISMATCH_POINTS} points, "
                         f"noise on: SNDR least {worst_value:.2f} dB (seed {worst_seed}), "
                         f"median {sorted(values)[len(values) // 2]:.2f} dB, "
                         f"share at or above {limit:g} dB {100 * share:.1f} %")
            table = os.path.join(os.path.dirname(args.results), f"mismatch_{corner}.csv")
            with open(table, "w") as handle:
                handle.write("# generated by tools/model_sweeps.py\nseed,sndr_db\n")
                handle.writelines(f"{seed},{value:.3f}\n" for seed, value in figures["draws"])
            lines.append(f"{corner}: every draw in {os.path.relpath(table, ROOT)}")

    if args.plots and any(figures is not None for figures in results.values()):
        os.makedirs(args.plots, exist_ok=True)
        if args.kind == "linearity":
            plot = os.path.join(args.plots, "model_linearity.png")
            plot_linearity(results, plot, note)
        elif args.kind == "spectrum":
            corner = worst_corner(results, "sndr_dc_db")
            plot = os.path.join(args.plots, "model_spectrum.png")
            plot_spectrum(corner, results[corner], plot, note)
            lines.append(f"worst corner near DC: {corner}")
    if plot:
        lines.append(f"plot: {os.path.relpath(plot, ROOT)}")
    if failed:
        lines.append(f"{failed} of {len(runs)} corners failed")

    os.makedirs(os.path.dirname(os.path.abspath(args.results)), exist_ok=True)
    with open(args.results, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
