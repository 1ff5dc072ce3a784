"""SNDR of a coherent sine record of converter codes."""

import argparse
import math
import os
import sys

import numpy

CODE_BITS = 8


class RecordError(Exception):
    pass


def read_codes(path, points):
    """The codes of a record file, one integer from 0 to 255 per line, exactly points of them."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                raise RecordError(f"{path}:{number}: empty line")
            try:
                code = int(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: {text!r} is not a code")
            if not 0 <= code < 2 ** CODE_BITS:
                raise RecordError(f"{path}:{number}: code {code} out of range")
            codes.append(code)
    if len(codes) != points:
        raise RecordError(f"{path}: {len(codes)} codes, expected {points}")
    return codes


def spectrum(codes):
    """One-sided power of each bin from DC to half the rate, rectangular window, in code units squared."""
    points = len(codes)
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float))) ** 2 / points ** 2
    if points % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    return power


def analyse(codes, cycles):
    """SNDR of a record holding cycles periods of a sine: the signal bin against every other bin but DC."""
    points = len(codes)
    if points < 16:
        raise RecordError(f"{points} points are too few for a spectrum")
    if not 0 < cycles < points / 2:
        raise RecordError(f"{cycles} cycles do not fit below half of {points} points")
    if math.gcd(cycles, points) != 1:
        raise RecordError(f"{cycles} cycles and {points} points share a factor, so the record repeats itself")

    power = spectrum(codes)
    largest = 1 + int(numpy.argmax(power[1:]))
    if largest != cycles:
        raise RecordError(f"the largest bin is {largest}, not the signal bin {cycles}")
    signal = power[cycles]
    rest = float(numpy.sum(power[1:]) - signal)
    if rest <= 0.0:
        raise RecordError("no noise or distortion at all; the record is not from a quantiser")
    sndr_db = 10 * math.log10(signal / rest)
    # full scale is a sine of 2^(N-1) codes amplitude, i.e. 2^(2N-3) in one-sided power
    full_scale = 2 ** (2 * CODE_BITS - 3)
    return {
        "sndr_db": sndr_db,
        "enob": (sndr_db - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "worst_spur_bin": 1 + int(numpy.argmax(numpy.where(numpy.arange(1, len(power)) == cycles, 0.0, power[1:]))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="record file, one code per line")
    parser.add_argument("--points", type=int, required=True, help="codes the record must hold")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record, the signal bin")
    parser.add_argument("--name", default="sndr", help="prefix of the printed figures")
    args = parser.parse_args(argv)

    try:
        figures = analyse(read_codes(args.codes, args.points), args.cycles)
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"{args.name}_db = {figures['sndr_db']:.3f}")
    print(f"{args.name}_enob = {figures['enob']:.3f}")
    print(f"{args.name}_signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"# largest spur in bin {figures['worst_spur_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
