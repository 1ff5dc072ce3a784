"""Level error of the drawn pair bench: every buffer output against its ideal level."""

import sys

from basq_measure import MeasureError, crossings, read_wrdata, run_inputs, run_parser, value_at, worst

LSB = 0.5 / 256
OUTPUTS = ("out_la", "out_lb", "out_ra", "out_rb")


def ideal_outputs(share, top, bottom):
    """Ideal levels of la, lb, ra and rb just before the LEFT or RIGHT share opens."""
    middle = 0.5 * (top + bottom)
    if share == "share_l":
        return (middle, middle, top, bottom)
    if share == "share_r":
        quarter = 0.25 * top + 0.75 * bottom
        return (middle, middle, quarter, quarter)
    raise MeasureError(f"no share named {share}")


def analyse(data, vdd, frames, before=2e-9):
    """(time, share, output, error in LSB) of every read, one before each share opens."""
    reads = []
    for share in ("share_l", "share_r"):
        opens = crossings(data["time"], data[share], vdd / 2, rising=False)
        if len(opens) != frames:
            raise MeasureError(f"{share} opens {len(opens)} times, expected {frames}")
        for when in opens:
            at = when - before
            top = value_at(data["time"], data["vt"], at)
            bottom = value_at(data["time"], data["vb"], at)
            for name, ideal in zip(OUTPUTS, ideal_outputs(share, top, bottom)):
                reads.append((at, share, name, (value_at(data["time"], data[name], at) - ideal) / LSB))
    return sorted(reads)


def main(argv=None):
    parser = run_parser(__doc__.splitlines()[0])
    parser.add_argument("--frames", type=int, required=True, help="frames the run must hold")
    args = parser.parse_args(argv)

    try:
        path, vdd = run_inputs(args)
    except MeasureError as error:
        print(f"pair_level: {error}", file=sys.stderr)
        return 2

    try:
        data = read_wrdata(path, ["vt", "vb", "share_l", "share_r", *OUTPUTS])
        reads = analyse(data, vdd, args.frames)
    except MeasureError as error:
        print(f"pair_level: {error}", file=sys.stderr)
        return 1

    for at, share, name, error in reads:
        print(f"# {1e6 * at:.4f} us, {share}: {name} {error:+.3f} LSB")
    print(f"level_err_lsb = {abs(worst([read[3] for read in reads])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
