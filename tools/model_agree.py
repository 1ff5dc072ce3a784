"""Threshold errors of the real-number model against basq_dac with the extracted pair.

The transistor half is the refgen_mc bench on the codes below, with the comparator
decisions given by the bench. The model runs the same sequences noise-free with the
nominal offsets of the corner, from block simulations that this bench makes itself.
"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import basq_measure as measure  # noqa: E402
import refgen_stimulus  # noqa: E402

CODES = [27, 62, 108, 177, 193, 198]
NAMES = ("th1", "mid", "th2")
MODEL_COLUMNS = ["frame", "cycle", "th1", "mid", "th2", "vs"]
MODEL_SOURCES = ["model/basq_model_top.sv", "model/basq_model.sv", "rtl/basq_ctrl.sv", "rtl/basq_clkgate.sv"]
BENCH = "benches/refgen_mc.sp"
RELTOL = 1e-5
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class AgreeError(Exception):
    pass


# Model levels and parameters

def read_model_levels(path, frames):
    """[frame][cycle] = [th1, mid, th2] in volts from the model's levels file.

    Frames count from 0 and cycles from 1, one line per strobe, in order.
    """
    if not os.path.isfile(path):
        raise AgreeError(f"{path}: no such file")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise AgreeError(f"{path}: empty")
    header = lines[0][1]
    if [word.lower() for word in header] != MODEL_COLUMNS:
        raise AgreeError(f"{path}: header {' '.join(header)}, expected {' '.join(MODEL_COLUMNS)}")

    levels = []
    for number, words in lines[1:]:
        if len(words) != len(MODEL_COLUMNS):
            raise AgreeError(f"{path}:{number}: {len(words)} fields, expected {len(MODEL_COLUMNS)}")
        try:
            frame, cycle = int(words[0]), int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise AgreeError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise AgreeError(f"{path}:{number}: not a number")
        expected = (len(levels) // measure.CYCLES, len(levels) % measure.CYCLES + 1)
        if (frame, cycle) != expected:
            raise AgreeError(f"{path}:{number}: frame {frame} cycle {cycle}, expected frame {expected[0]} cycle {expected[1]}")
        levels.append(values[:3])

    if len(levels) != frames * measure.CYCLES:
        raise AgreeError(f"{path}: {len(levels)} strobes, expected {frames * measure.CYCLES}")
    return [levels[frame * measure.CYCLES:(frame + 1) * measure.CYCLES] for frame in range(frames)]


def read_params(path):
    if not os.path.isfile(path):
        raise AgreeError(f"{path}: no such file")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", text)
            if not match:
                raise AgreeError(f"{path}:{number}: not 'name = value'")
            try:
                params[match.group(1)] = float(match.group(2))
            except ValueError:
                raise AgreeError(f"{path}:{number}: not a number")
    return params


def model_errors(levels, codes, vrefp, vrefn):
    """Threshold errors in LSB against the ideal levels of each code's own quadrants."""
    lsb = (vrefp - vrefn) / 2 ** measure.CODE_BITS
    errors = []
    for frame, code in zip(levels, codes):
        decided = measure.quadrants(code)
        errors.append([[(level - ideal) / lsb for level, ideal in
                        zip(cycle_levels, measure.ideal_levels(vrefp, vrefn, decided[:cycle]))]
                       for cycle, cycle_levels in enumerate(frame)])
    return errors


def transistor_errors(path, vdd, codes):
    """Every threshold error of the transistor run, after its codes are checked against codes."""
    frames = measure.analyse(measure.load_run(path, measure.optional_columns(path)), vdd)
    read = [frame["code"] for frame in frames]
    if read != list(codes):
        raise AgreeError(f"transistor run gave codes {read}, expected {list(codes)}")
    return [frame["cycle_errors_lsb"] for frame in frames]


# Comparison

def compare(transistor, model):
    """Largest |model - transistor| over every threshold, and the table rows."""
    if len(transistor) != len(model):
        raise AgreeError(f"{len(transistor)} transistor frames against {len(model)} model frames")
    rows = []
    for frame, (ours, theirs) in enumerate(zip(transistor, model)):
        if len(ours) != measure.CYCLES or len(theirs) != measure.CYCLES:
            raise AgreeError(f"frame {frame} does not hold {measure.CYCLES} cycles in both runs")
        for cycle in range(measure.CYCLES):
            for name, tran, mod in zip(NAMES, ours[cycle], theirs[cycle]):
                rows.append((frame, cycle + 1, name, tran, mod, mod - tran))
    if not rows:
        raise AgreeError("nothing to compare")
    return max(abs(row[5]) for row in rows), rows


def report(codes, rows):
    lines = ["# threshold errors in LSB: transistors (extracted pair) and model",
             "# frame code cycle comparator transistor model difference"]
    for frame, cycle, name, tran, mod, difference in rows:
        lines.append(f"# {frame:5d} {codes[frame]:4d} {cycle:5d} {name:>10s} {tran:+10.4f} {mod:+7.4f} {difference:+10.4f}")

    def where(row):
        return f"frame {row[0]} cycle {row[1]} {row[2]}"

    delta = max(rows, key=lambda row: abs(row[5]))
    worst_tran = max(rows, key=lambda row: abs(row[3]))
    worst_model = max(rows, key=lambda row: abs(row[4]))
    lines += [f"# largest difference: {where(delta)}",
              f"# worst transistor threshold: {where(worst_tran)} {worst_tran[3]:+.4f} LSB",
              f"# worst model threshold: {where(worst_model)} {worst_model[4]:+.4f} LSB",
              f"delta_lsb = {abs(delta[5]):.4f}",
              f"transistor_thresh_err_lsb = {abs(worst_tran[3]):.4f}",
              f"model_thresh_err_lsb = {abs(worst_model[4]):.4f}"]
    return "\n".join(lines)


def agreement(transistor_levels, model_levels, params_path, vdd, codes):
    """The printed report from the two runs' files."""
    params = read_params(params_path)
    missing = [name for name in ("vrefp_v", "vrefn_v") if name not in params]
    if missing:
        raise AgreeError(f"{params_path}: no {', '.join(missing)}")
    transistor = transistor_errors(transistor_levels, vdd, codes)
    model = model_errors(read_model_levels(model_levels, len(codes)), codes, params["vrefp_v"], params["vrefn_v"])
    _, rows = compare(transistor, model)
    return report(codes, rows)


# Transistor deck

def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def include_target(line):
    match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
    return match.group(1).strip("\"'") if match else None


def resolve(path, root, workdir, netlist_cells, stimulus, copies):
    """The path to include in place of path, or None where the netlist already holds its cells.

    A file that names $ROOT or includes other files is copied into workdir with $ROOT
    substituted, because ngspice itself knows no $ROOT.
    """
    path = path.replace("$ROOT", root)
    if os.path.basename(path) == "refgen_mc_stimulus.spice":
        return stimulus
    if not os.path.isfile(path):
        raise AgreeError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    defined = subcircuits(text)
    if defined & netlist_cells:
        if defined - netlist_cells:
            raise AgreeError(f"{path} holds {', '.join(sorted(defined & netlist_cells))} of the netlist "
                             f"beside {', '.join(sorted(defined - netlist_cells))}")
        return None

    lines, changed = [], "$ROOT" in text
    for line in text.split("\n"):
        target = include_target(line)
        if target is None:
            lines.append(line.replace("$ROOT", root))
            continue
        replacement = resolve(target, root, workdir, netlist_cells, stimulus, copies)
        changed = changed or replacement != target
        if replacement is not None:
            lines.append(f".include {replacement}")
    if not changed:
        return path
    copy = os.path.join(workdir, f"level_{len(copies)}_{os.path.basename(path)}")
    copies.append(copy)
    with open(copy, "w") as handle:
        handle.write("\n".join(lines))
    return copy


def write_deck(root, workdir, header, netlist, codes):
    """The refgen_mc deck on codes, with the corner's header and netlist, in workdir."""
    root = os.path.abspath(root)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise AgreeError(f"{path}: no such file")
    with open(netlist) as handle:
        netlist_cells = subcircuits(handle.read())
    if not netlist_cells:
        raise AgreeError(f"{netlist}: no subcircuit")

    stimulus = os.path.join(workdir, "stimulus.spice")
    with open(stimulus, "w") as handle:
        handle.write(refgen_stimulus.stimulus(codes, "model_agree"))

    with open(os.path.join(root, BENCH)) as handle:
        bench = handle.read().split("\n")
    deck = ["BASQ model_agree: basq_dac with the extracted pair, decisions given by the bench",
            f".include {header}",
            f".include {netlist}",
            "* Held nodes drift by up to 0.2 mV over a frame at the default reltol, about the",
            "* tolerance of this bench, so the deck runs at the block simulations' tolerance.",
            "* At that tolerance a start from 0 V (uic) stops on a too small time step in the",
            "* sampler, so the run starts from the operating point, in reset.",
            f".option reltol={RELTOL:g}"]
    copies = []
    transients = 0
    for line in bench[1:]:
        if re.match(r"\s*\.options?\b.*\breltol\s*=", line, re.IGNORECASE):
            raise AgreeError(f"{BENCH} sets reltol itself: {line.strip()}")
        if re.match(r"\s*\.?tran\b", line, re.IGNORECASE):
            transients += 1
            line = re.sub(r"\s+uic\s*$", "", line, flags=re.IGNORECASE)
        target = include_target(line)
        if target is None:
            if "$ROOT" in line:
                raise AgreeError(f"{BENCH}: $ROOT outside an include: {line}")
            deck.append(line)
            continue
        replacement = resolve(target, root, workdir, netlist_cells, stimulus, copies)
        if replacement is not None:
            deck.append(f".include {replacement}")
    if transients != 1:
        raise AgreeError(f"{BENCH}: {transients} transient lines, expected 1")
    if not any(line.strip().lower().startswith("set num_threads=1") for line in deck):
        raise AgreeError(f"{BENCH}: no 'set num_threads=1'")

    path = os.path.join(workdir, "transistors.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck))
    return path


def simulation_errors(log_path):
    """Error lines of an ngspice log."""
    with open(log_path, errors="replace") as handle:
        return [line.strip() for line in handle
                if re.match(r"\s*error\b", line, re.IGNORECASE) or "timestep too small" in line.lower()]


def simulate_transistors(root, workdir, header, netlist, codes):
    deck = write_deck(root, workdir, header, netlist, codes)
    spice_log = os.path.join(workdir, "transistors.log")
    levels = os.path.join(workdir, "levels.txt")
    if os.path.exists(levels):
        os.remove(levels)
    with open(spice_log, "w") as spice_out:
        code = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=spice_out, stderr=subprocess.STDOUT).returncode
    errors = simulation_errors(spice_log)
    if code or errors:
        raise AgreeError(f"ngspice failed ({errors[0] if errors else f'exit {code}'}), see {spice_log}")
    return levels


def transistor_report(path, vdd, codes):
    frames = transistor_errors(path, vdd, codes)
    lines = ["# threshold errors in LSB, transistors (extracted pair)",
             "# frame code cycle th1 mid th2"]
    for frame, errors in enumerate(frames):
        for cycle, values in enumerate(errors):
            lines.append(f"# {frame:5d} {codes[frame]:4d} {cycle + 1:5d} "
                         + " ".join(f"{value:+8.4f}" for value in values))
    every = [value for errors in frames for values in errors for value in values]
    lines.append(f"transistor_thresh_err_lsb = {abs(measure.worst(every)):.4f}")
    return "\n".join(lines)


# Model run

def run_blocks(root, workdir):
    """The corner's block simulations, nominal; the path of their parameter file."""
    blocks_dir = os.path.join(workdir, "blocks")
    os.makedirs(blocks_dir, exist_ok=True)
    blocks_log = os.path.join(workdir, "blocks.log")
    with open(blocks_log, "w") as log:
        code = subprocess.run([sys.executable, os.path.join(root, "tools", "model_blocks.py"),
                               "--out", blocks_dir, "--nominal"],
                              cwd=root, stdout=log, stderr=subprocess.STDOUT).returncode
    if code:
        raise AgreeError(f"model_blocks.py exited with {code}, see {blocks_log}")
    return os.path.join(blocks_dir, "params.txt")


def model_command(workdir, params, codes):
    return ["vvp", "-n", os.path.join(workdir, "model.vvp"), "+mode=sequence",
            "+codes_in=" + ",".join(map(str, codes)), "+noise=0", "+mismatch_seed=0",
            f"+params={params}", f"+levels={os.path.join(workdir, 'model_levels.txt')}"]


def run_model(root, workdir, params, codes):
    compile_log = os.path.join(workdir, "model_compile.log")
    with open(compile_log, "w") as log:
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "basq_model_top",
                               "-o", os.path.join(workdir, "model.vvp")]
                              + [os.path.join(root, source) for source in MODEL_SOURCES],
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise AgreeError(f"model compile failed, see {compile_log}")

    levels = os.path.join(workdir, "model_levels.txt")
    if os.path.exists(levels):
        os.remove(levels)
    run_log = os.path.join(workdir, "model_run.log")
    with open(run_log, "w") as log:
        done = subprocess.run(model_command(workdir, params, codes), cwd=workdir,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(run_log, errors="replace") as handle:
        text = handle.read()
    failed = re.findall(r"^\s*(?:FATAL|ERROR)\b.*$", text, re.IGNORECASE | re.MULTILINE)
    if done.returncode or failed:
        raise AgreeError(f"model run failed ({failed[0].strip() if failed else f'exit {done.returncode}'}), see {run_log}")
    return levels


def simulate(root, workdir, header, netlist, codes):
    """Both halves at the corner, one after the other.

    The block simulations run two ngspice processes of their own, so the transistor run waits
    for them to keep the bench at two simulations at a time.
    """
    params = run_blocks(root, workdir)
    levels = simulate_transistors(root, workdir, header, netlist, codes)
    return levels, run_model(root, workdir, params, codes), params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--compare", nargs=3, metavar=("TRANSISTOR_LEVELS", "MODEL_LEVELS", "PARAMS"),
                        help="compare two finished runs instead of simulating")
    parser.add_argument("--transistors", action="store_true",
                        help="simulate and print the transistor half alone, with no agreement figure")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        if args.transistors:
            levels = simulate_transistors(ROOT, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                          os.environ["SIGNOFF_NETLIST"], CODES)
            print(transistor_report(levels, vdd, CODES))
            return 0
        if args.compare:
            files = args.compare
        else:
            files = simulate(ROOT, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], CODES)
        print(agreement(files[0], files[1], files[2], vdd, CODES))
    except KeyError as missing:
        print(f"model_agree: {missing} not set", file=sys.stderr)
        return 2
    except (AgreeError, measure.MeasureError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
