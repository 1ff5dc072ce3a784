"""SNDR of the real-number model at one corner, on parameters from that corner's block simulations."""

import argparse
import math
import os
import subprocess
import sys

import sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/basq_model_top.sv", "model/basq_model.sv", "rtl/basq_ctrl.sv", "rtl/basq_clkgate.sv"]

# near DC and near Nyquist, each prime, in a record of a power of two
POINTS = 1024
DC_CYCLES = 7
NYQUIST_CYCLES = 509
MISMATCH_SEED = 1


class BenchError(Exception):
    pass


def read_params(path):
    """(name, text of the value) of each line of a parameter file, in order."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    params = []
    seen = set()
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = (part.strip() for part in text.partition("="))
            if not equals or not name or not value:
                raise BenchError(f"{path}:{number}: not a name = value line")
            try:
                number_value = float(value)
            except ValueError:
                raise BenchError(f"{path}:{number}: {name} is not a number")
            if not math.isfinite(number_value):
                raise BenchError(f"{path}:{number}: {name} is {value}")
            if name in seen:
                raise BenchError(f"{path}:{number}: {name} given twice")
            seen.add(name)
            params.append((name, value))
    if not params:
        raise BenchError(f"{path}: no parameters")
    return params


def run(command, log, cwd=ROOT):
    """Run a command with its output in log; a non-zero exit is a BenchError."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.read().splitlines()[-5:]
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}: {' / '.join(tail)}")


def compile_model(work):
    target = os.path.join(work, "basq_model.vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", target] + SOURCES,
        os.path.join(work, "compile.log"))
    return target


def run_model(program, params, work, label, plusargs):
    """One run of the model top; the codes or levels file lands in work under the label."""
    log = os.path.join(work, f"{label}.log")
    run(["vvp", "-n", program, f"+params={os.path.abspath(params)}"] + plusargs, log, cwd=work)
    with open(log) as handle:
        if not any(line.startswith("basq_model_top: ") and " of " in line for line in handle):
            raise BenchError(f"{log}: the run did not finish its record")
    return log


def sine_sndr(program, params, work, label, cycles, points=POINTS, mismatch_seed=MISMATCH_SEED, extra=()):
    """SNDR figures of a coherent full-scale sine on the model."""
    codes = os.path.join(work, f"{label}_codes.txt")
    if os.path.exists(codes):
        os.remove(codes)
    run_model(program, params, work, label,
              ["+mode=sine", f"+cycles={cycles}", f"+points={points}", f"+codes={codes}",
               f"+mismatch_seed={mismatch_seed}", *extra])
    try:
        return sndr.analyse(sndr.read_codes(codes, points), cycles)
    except sndr.RecordError as error:
        raise BenchError(f"{label}: {error}")


def block_params(work):
    """Run the block simulations of this corner and return their parameter file."""
    out = os.path.join(work, "blocks")
    run([sys.executable, "tools/model_blocks.py", "--out", out], os.path.join(work, "model_blocks.log"))
    return os.path.join(out, "params.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="a ready parameter file in place of the block simulations")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    work = args.out or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("model_bench: no run folder (--out or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    try:
        params = os.path.abspath(args.params) if args.params else block_params(work)
        listed = read_params(params)
        program = compile_model(work)
        dc = sine_sndr(program, params, work, "sine_dc", DC_CYCLES)
        nyquist = sine_sndr(program, params, work, "sine_nyq", NYQUIST_CYCLES)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"# parameters from {params}")
    for name, value in listed:
        print(f"{name} = {value}")
    print(f"# {POINTS} points, noise on, mismatch seed {MISMATCH_SEED}; "
          f"near DC {DC_CYCLES} cycles, near Nyquist {NYQUIST_CYCLES} cycles")
    print(f"# near DC: ENOB {dc['enob']:.2f}, signal {dc['signal_dbfs']:.2f} dBFS, largest spur in bin {dc['worst_spur_bin']}")
    print(f"# near Nyquist: ENOB {nyquist['enob']:.2f}, signal {nyquist['signal_dbfs']:.2f} dBFS, "
          f"largest spur in bin {nyquist['worst_spur_bin']}")
    print(f"sndr_dc_db = {dc['sndr_db']:.3f}")
    print(f"sndr_nyq_db = {nyquist['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
