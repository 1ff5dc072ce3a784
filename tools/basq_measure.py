"""Threshold and code figures of a BASQ converter run.

A threshold is read at the comparator's reference input just before the strobe driver
crosses mid-rail, so kickback is not read, and it is judged against the ideal level
computed from the bench reference and the quadrants already decided in that frame.
"""

import argparse
import math
import os
import sys

CYCLES = 4
CODE_BITS = 2 * CYCLES


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty")
        columns = {name.lower(): index for index, name in enumerate(header)}
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        data = {name: [] for name in names}
        data["time"] = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if any(math.isnan(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a number")
            data["time"].append(values[0])
            for name in names:
                data[name].append(values[columns[name.lower()]])
    if len(data["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(data["time"], data["time"][1:])):
        raise MeasureError(f"{path}: time does not increase")
    return data


def crossings(time, values, level, rising=True):
    """Times at which values cross level, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (when - time[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def ideal_levels(vrefp, vrefn, decided):
    """V_TH1, V_MID and V_TH2 of the cycle that follows the quadrants in decided."""
    bottom, top = vrefn, vrefp
    for quadrant in decided:
        if quadrant not in (0, 1, 2, 3):
            raise MeasureError(f"quadrant {quadrant} out of range")
        step = (top - bottom) / 4
        bottom, top = bottom + quadrant * step, bottom + (quadrant + 1) * step
    return (0.75 * top + 0.25 * bottom, 0.5 * (top + bottom), 0.25 * top + 0.75 * bottom)


def quadrants(code):
    """The quadrant decided in each cycle, first cycle first."""
    return [(code >> (2 * (CYCLES - 1 - cycle))) & 3 for cycle in range(CYCLES)]


def ideal_code(vin, vrefp, vrefn):
    lsb = (vrefp - vrefn) / 2 ** CODE_BITS
    return min(max(math.floor((vin - vrefn) / lsb), 0), 2 ** CODE_BITS - 1)


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to judge")
    return max(values, key=abs)


def sampling_instant(data, first_strobe, half):
    """The last fall of the sampler control before a frame's first strobe, where the run has it."""
    if "sample" not in data:
        return first_strobe
    falls = [when for when in crossings(data["time"], data["sample"], half, rising=False) if when < first_strobe]
    if not falls:
        raise MeasureError("no sampling instant before a strobe")
    return falls[-1]


def read_code(data, when, half):
    code = 0
    for bit in range(CODE_BITS):
        code |= (value_at(data["time"], data[f"d{bit}"], when) > half) << bit
    return code


def wake(data, vdd):
    """Time from the release of PD to the first code, and that code against the last."""
    half = vdd / 2
    releases = crossings(data["time"], data["pd"], half, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} releases of PD, expected one")
    valids = [when for when in crossings(data["time"], data["dvalid"], half) if when > releases[0]]
    if len(valids) < 2:
        raise MeasureError("fewer than two codes after the release")
    codes = [read_code(data, when + 2e-9, half) for when in valids]
    return {"first_code_us": 1e6 * (valids[0] - releases[0]),
            "first_code_err_lsb": abs(codes[0] - codes[-1]),
            "codes": codes}


def analyse(data, vdd, before=0.2e-9):
    """Per-frame codes and threshold errors of one run.

    cycle_errors_lsb holds every threshold error of a frame, [th1, mid, th2] for each cycle.
    """
    half = vdd / 2
    strobes = crossings(data["time"], data["strobe"], half)
    valids = crossings(data["time"], data["dvalid"], half)
    if not strobes:
        raise MeasureError("no strobe")
    if not valids:
        raise MeasureError("no DVALID")

    frames = []
    for index in range(len(valids)):
        frame_strobes = strobes[CYCLES * index: CYCLES * (index + 1)]
        if len(frame_strobes) < CYCLES or frame_strobes[-1] > valids[index]:
            raise MeasureError(f"DVALID {index + 1} does not follow {CYCLES} strobes")
        code = read_code(data, valids[index] + 2e-9, half)

        vrefp = value_at(data["time"], data["refp"], frame_strobes[0])
        vrefn = value_at(data["time"], data["refn"], frame_strobes[0])
        lsb = (vrefp - vrefn) / 2 ** CODE_BITS
        vin = value_at(data["time"], data["vin"], sampling_instant(data, frame_strobes[0], half))
        decided = quadrants(code)

        cycle_errors = []
        vs = []
        vs_errors = []
        for cycle, when in enumerate(frame_strobes):
            ideal = ideal_levels(vrefp, vrefn, decided[:cycle])
            cycle_errors.append([(value_at(data["time"], data[name], when - before) - target) / lsb
                                 for name, target in zip(("th1", "mid", "th2"), ideal)])
            vs.append(value_at(data["time"], data["vs"], when - before))
            vs_errors.append((vs[-1] - vin) / lsb)

        frames.append({
            "code": code,
            "ideal_code": ideal_code(vin, vrefp, vrefn),
            "thresh_err_lsb": worst([error for errors in cycle_errors for error in errors]),
            "cycle_errors_lsb": cycle_errors,
            "vs_err_lsb": worst(vs_errors),
            "vs_drift_mv": 1e3 * (max(vs) - min(vs)),
            "vs_first": vs[0],
        })
    return frames


COLUMNS = ["refp", "refn", "vin", "vs", "th1", "mid", "th2", "strobe", "dvalid"] + [f"d{bit}" for bit in range(CODE_BITS)]


def load_run(path, extra=()):
    return read_wrdata(path, COLUMNS + list(extra))


def optional_columns(path):
    """Columns beyond the required ones that the file has: the sampler control."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError:
        return []
    return [name for name in ("sample",) if name in header]


def run_parser(description):
    """Arguments of a post script: the run's wrdata file and its supply."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("levels", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/levels.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    return parser


def run_inputs(args):
    """The wrdata path and the supply, from the arguments or signoff's environment."""
    try:
        path = args.levels or os.path.join(os.environ["SIGNOFF_DIR"], "levels.txt")
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing} not set")
    return path, vdd


def main(argv=None):
    parser = run_parser(__doc__.splitlines()[0])
    parser.add_argument("--frames", type=int, default=None, help="frames the run must hold")
    parser.add_argument("--wake", action="store_true", help="wake-up figures of a run with PD released once")
    args = parser.parse_args(argv)

    try:
        path, vdd = run_inputs(args)
    except MeasureError as error:
        print(f"basq_measure: {error}", file=sys.stderr)
        return 2

    if args.wake:
        try:
            figures = wake(read_wrdata(path, ["pd", "dvalid"] + [f"d{bit}" for bit in range(CODE_BITS)]), vdd)
            if args.frames is not None and len(figures["codes"]) != args.frames:
                raise MeasureError(f"{len(figures['codes'])} codes, expected {args.frames}")
        except MeasureError as error:
            print(f"basq_measure: {error}", file=sys.stderr)
            return 1
        print(f"# codes after the release: {' '.join(str(code) for code in figures['codes'])}")
        print(f"first_code_us = {figures['first_code_us']:.4f}")
        print(f"first_code_err_lsb = {figures['first_code_err_lsb']}")
        return 0

    try:
        frames = analyse(load_run(path, optional_columns(path)), vdd)
        if args.frames is not None and len(frames) != args.frames:
            raise MeasureError(f"{len(frames)} frames, expected {args.frames}")
    except MeasureError as error:
        print(f"basq_measure: {error}", file=sys.stderr)
        return 1

    for index, frame in enumerate(frames):
        print(f"# frame {index}: code {frame['code']} ideal {frame['ideal_code']} "
              f"threshold error {frame['thresh_err_lsb']:+.3f} LSB "
              f"VS error {frame['vs_err_lsb']:+.3f} LSB VS drift {frame['vs_drift_mv']:.3f} mV")
    print(f"thresh_err_lsb = {abs(worst([f['thresh_err_lsb'] for f in frames])):.4f}")
    print(f"vs_err_lsb = {abs(worst([f['vs_err_lsb'] for f in frames])):.4f}")
    print(f"code_err_lsb = {abs(worst([f['code'] - f['ideal_code'] for f in frames]))}")
    print(f"vs_drift_mv = {max(f['vs_drift_mv'] for f in frames):.4f}")
    print(f"frames = {len(frames)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
