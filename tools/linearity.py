"""INL and DNL of converter codes from a slow ramp, by code histogram."""

import argparse
import sys

from basq_measure import MeasureError, worst
from sndr import CODE_BITS, RecordError, read_codes

CODES = 2 ** CODE_BITS

# fewer hits per code leave the DNL to counting noise
LEAST_HITS = 8


def analyse(codes):
    """DNL of each inner code and INL at each transition, in LSB, with the end points as the line.

    The ramp must run past both ends of the span, so codes 0 and 255 only mark where it starts
    and stops, and the average width of codes 1 to 254 is the LSB.
    """
    counts = [0] * CODES
    for code in codes:
        if not 0 <= code < CODES:
            raise RecordError(f"code {code} out of range")
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp does not reach both ends of the span")
    inner = counts[1:-1]
    width = sum(inner) / len(inner)
    if width < LEAST_HITS:
        raise RecordError(f"{width:.1f} hits per code, at least {LEAST_HITS} are needed")

    dnl = {code: counts[code] / width - 1 for code in range(1, CODES - 1)}
    inl = {}
    below = 0
    for code in range(1, CODES):
        inl[code] = below / width - (code - 1)
        if code < CODES - 1:
            below += counts[code]
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": worst(list(dnl.values())),
        "inl_lsb": worst(list(inl.values())),
        "missing_codes": sum(1 for count in inner if count == 0),
        "hits_per_code": width,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="record file, one code per line")
    parser.add_argument("--points", type=int, required=True, help="codes the record must hold")
    args = parser.parse_args(argv)

    try:
        figures = analyse(read_codes(args.codes, args.points))
    except (RecordError, MeasureError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"# {figures['hits_per_code']:.1f} hits per code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
