"""Block simulations that give the real-number model its parameters at one corner."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import basq_measure as measure  # noqa: E402
import pair_cp  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")

VREFP, VREFN = 1.35, 0.85
LEVELS = (0.85, 0.975, 1.10, 1.225, 1.35)
TCLK = 31.25e-9
EDGE = 0.2e-9
SETTLED = 1e-9
BOLTZMANN = 1.380649e-23

# node order of the write and source lines, and each node's bus, block mate and kind
NODES = ("la", "lb", "ra", "rb", "uphi", "uplo", "dnhi", "dnlo")
LEFT_A, LEFT_B, RIGHT_A, RIGHT_B, UP_HI, UP_LO, DOWN_HI, DOWN_LO = range(8)
MATE = {"la": "lb", "lb": "la", "ra": "rb", "rb": "ra", "uphi": "uplo", "uplo": "uphi", "dnhi": "dnlo", "dnlo": "dnhi"}
KIND = {"la": "pair", "lb": "pair", "ra": "pair", "rb": "pair",
        "uphi": "big", "dnlo": "big", "uplo": "small", "dnhi": "small"}
BUFFER = {"la": "buf", "lb": "buf", "ra": "buf", "rb": "buf",
          "uphi": "buf3", "dnlo": "buf3", "uplo": "bufq", "dnhi": "bufq"}
BLOCKS = {"left": ("la", "lb"), "right": ("ra", "rb"), "up": ("uphi", "uplo"), "down": ("dnhi", "dnlo")}
UNITS = {"la": 1, "lb": 1, "ra": 1, "rb": 1, "uphi": 3, "uplo": 1, "dnhi": 1, "dnlo": 3}


def is_top(node):
    return NODES.index(node) % 2 == 0


def bus_of(node):
    return "bus_t" if is_top(node) else "bus_b"


class BlockError(Exception):
    pass


# Corner

class Corner:
    def __init__(self, env):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BlockError(f"{missing.args[0]} is not set")
        except ValueError:
            raise BlockError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BlockError(f"{path}: no such file")


# Figures and waveforms

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The 'name = value' lines of an ngspice log for the given names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BlockError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{name}: {match.group(2)} is not a number")
        if not math.isfinite(value):
            raise BlockError(f"{name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"not printed: {', '.join(missing)}")
    return found


def read_ac(path, names):
    """Complex columns of an ngspice wrdata file of an AC run, one point."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2:
        raise BlockError(f"{path}: expected a header and one frequency")
    header, values = lines
    if len(values) != len(header):
        raise BlockError(f"{path}: {len(values)} fields under {len(header)} names")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise BlockError(f"{path}: not a number")
    if not all(math.isfinite(number) for number in numbers):
        raise BlockError(f"{path}: not a number")
    found = {}
    for name in names:
        columns = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise BlockError(f"{path}: no real and imaginary column for {name}")
        found[name] = complex(numbers[columns[0]], numbers[columns[1]])
    return found


def read_waves(path, names):
    try:
        return measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise BlockError(str(error))


def at(data, name, when):
    try:
        return measure.value_at(data["time"], data[name], when)
    except measure.MeasureError as error:
        raise BlockError(f"{name}: {error}")


def rms(values):
    values = list(values)
    if not values:
        raise BlockError("rms of nothing")
    return math.sqrt(sum(value * value for value in values) / len(values))


def mean(values):
    values = list(values)
    if not values:
        raise BlockError("mean of nothing")
    return sum(values) / len(values)


# Fits against the level

def least_squares(rows, values):
    """Coefficients c that minimise |rows c - values|, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12 * max(1.0, max(abs(x) for x in matrix[column])):
            raise BlockError("fit has no unique solution")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


CENTER = 1.10
REACH = 0.07


def fit_levels(points, extra=None, common=0.0):
    """A smooth fit of (level, value) points, read at the five levels.

    The fit is a constant for one level, a line for two or a spread under 0.2 V, and a
    parabola otherwise. With extra, a second quantity of each event (the count of switch units
    that open with a write, the difference between the two levels of a share), the fit adds a
    term in proportion to extra - common and reads the levels at common. A level more than
    70 mV beyond the points takes the value at that reach. Returns the five values, the rms
    residual and the coefficient of the extra term.
    """
    if not points:
        raise BlockError("no events to fit")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise BlockError("event is not a number")
    distinct = sorted({round(x, 3) for x, _ in points})
    spread = distinct[-1] - distinct[0]
    degree = min(len(distinct) - 1, 1 if spread < 0.2 else 2)
    rows = [[(x - CENTER) ** power for power in range(degree + 1)] for x, _ in points]
    if extra is not None:
        if len(extra) != len(points):
            raise BlockError("one extra value per event is needed")
        if len({round(value, 6) for value in extra}) < 2:
            raise BlockError("the extra term needs two different values")
        rows = [row + [value - common] for row, value in zip(rows, extra)]
    coefficients = least_squares(rows, [y for _, y in points])
    slope = coefficients[degree + 1] if extra is not None else 0.0

    def value(x):
        x = min(max(x, distinct[0] - REACH), distinct[-1] + REACH) - CENTER
        return sum(c * x ** power for power, c in enumerate(coefficients[:degree + 1]))

    offsets = [value - common for value in extra] if extra is not None else [0.0] * len(points)
    residual = rms([y - value(x) - slope * offset for (x, y), offset in zip(points, offsets)])
    return [value(level) for level in LEVELS], residual, slope


# Frame stimulus

def frame_controls(edge, quadrants, period=14, cycles=4):
    """The switch lines after a frame edge, as basq_ctrl sets them for the given quadrants.

    A period of 15 in place of 14 puts one idle edge between a cycle's source release and
    the next share, so that each event can be read alone.
    """
    frame = 14 * cycles + 8
    write = [0] * 8
    source = [0] * 8
    share = [0] * 4
    midsel = [0, 0]
    strobe = 0
    if edge <= 12:
        write = [1] * 8
    if edge <= 27 and edge <= frame - 2:
        midsel[0] = 1
    for k in range(1, cycles + 1):
        base = 15 + period * (k - 1)
        left = k % 2 == 1
        gen_a, gen_b = (LEFT_A, LEFT_B) if left else (RIGHT_A, RIGHT_B)
        hold_a, hold_b = (RIGHT_A, RIGHT_B) if left else (LEFT_A, LEFT_B)
        if base <= edge <= base + 5:
            share[0 if left else 1] = 1
            share[2] = share[3] = 1
        if edge == base + 5:
            strobe = 1
        if k > 1 and base <= edge <= base + 12 and edge <= frame - 2:
            midsel[0 if left else 1] = 1
        chosen = [0] * 8
        for node in {3: (hold_a, UP_LO), 2: (UP_HI, gen_b), 1: (gen_a, DOWN_LO), 0: (DOWN_HI, hold_b)}[quadrants[k - 1]]:
            chosen[node] = 1
        if base + 7 <= edge <= base + 13:
            source = chosen
        if base + 8 <= edge <= base + 12:
            write = [1 - bit for bit in chosen]
    lines = {"sample": int(edge <= 13), "az": int(edge <= 11), "refsw": int(edge <= 13), "strobe": strobe}
    lines.update({f"wr{i}": write[i] for i in range(8)})
    lines.update({f"src{i}": source[i] for i in range(8)})
    lines.update({f"sh{i}": share[i] for i in range(4)})
    lines.update({f"midsel{i}": midsel[i] for i in range(2)})
    return lines


FRAME_START = 10


def edge_time(edge):
    """Time of a frame edge in the frame decks, which start one edge before FRAME_START."""
    return (edge - FRAME_START + 1) * TCLK


def control_sources(quadrants, last, period=14):
    """PWL sources of the switch lines from the edge before FRAME_START through edge last.

    The decks start at the operating point of the sample phase, where the offsets are stored
    and the nodes written, with the sampler open so that its bootstrap capacitor is charged.
    The sampler closes on edge FRAME_START.
    """
    state = frame_controls(FRAME_START, quadrants, period)
    state["sample"] = 0
    points = {name: [(0.0, level)] for name, level in state.items()}
    for edge in range(FRAME_START, last + 1):
        for name, level in frame_controls(edge, quadrants, period).items():
            previous = points[name][-1][1]
            if level != previous:
                points[name] += [(edge_time(edge), previous), (edge_time(edge) + EDGE, level)]
    lines = []
    for name, values in points.items():
        body = " ".join(f"{when * 1e9:.4f}n {'{vdd}' if level else 0}" for when, level in values)
        lines.append(f"V{name.upper()} {name} 0 PWL({body})")
    return lines


# Frame events

def frame_events(data, quadrants, period, cycles=2):
    """Switch events of one frame deck, each with the level at which it happened.

    Every value is read 1 ns before an edge, when the last edge has settled. Returns a dict
    of event lists: writes, shares, sources and buffer reads. A buffer is read before the
    strobe, and a source buffer also through its bus before the writes open.
    """
    def before(edge):
        return edge_time(edge) - SETTLED

    def v(name, edge):
        return at(data, name, before(edge))

    events = {"write": [], "share": [], "source": [], "buffer": []}

    # The sample-phase writes open on edge 13 and the reference switches on 14. At slow_cold
    # the bus has not come back to the reference from the end of auto-zero when the writes
    # open, so these nodes are read against the bench reference, just before the first share.
    for node in NODES:
        reference = VREFP if is_top(node) else VREFN
        units = sum(UNITS[other] for other in NODES if bus_of(other) == bus_of(node))
        events["write"].append({"node": node, "level": reference, "error": v(node, 15) - reference,
                                "cycle": 0, "units": units})

    for k in range(1, cycles + 2):
        base = 15 + period * (k - 1)
        left = k % 2 == 1
        generator = "left" if left else "right"
        for block in (generator, "up", "down"):
            first, second = BLOCKS[block]
            events["share"].append({"block": block, "cycle": k,
                                    "before": (v(first, base), v(second, base)),
                                    "closed": (v(first, base + 5), v(second, base + 5)),
                                    "after": (v(first, base + 7), v(second, base + 7))})
        # the buffers read just before the strobe, as the comparators see them
        for node in NODES:
            events["buffer"].append({"node": node, "level": v(node, base + 5),
                                     "error": v("out_" + node, base + 5) - v(node, base + 5)})
        if k > cycles:
            break

        hold = ("ra", "rb") if left else ("la", "lb")
        gen = ("la", "lb") if left else ("ra", "rb")
        sources = {3: (hold[0], "uplo"), 2: ("uphi", gen[1]), 1: (gen[0], "dnlo"), 0: ("dnhi", hold[1])}[quadrants[k - 1]]
        for node in NODES:
            if node in sources:
                continue
            bus = v(bus_of(node), base + 13)
            units = sum(UNITS[other] for other in NODES if bus_of(other) == bus_of(node) and other not in sources)
            events["write"].append({"node": node, "level": bus, "error": v(node, base + 14) - bus,
                                    "cycle": k, "units": units})
        for node in sources:
            bus = bus_of(node)
            events["source"].append({"node": node, "cycle": k, "level": v(node, base + 14),
                                     "error": v(node, base + 15) - v(node, base + 14),
                                     "held": v(node, base + 14) - v(node, base + 7),
                                     "bus_step": v(bus, base + 8) - v(bus, base + 7),
                                     "mate_step": v(MATE[node], base + 14) - v(MATE[node], base + 7)})
            events["buffer"].append({"node": node, "level": v(node, base + 13),
                                     "error": v(bus, base + 13) - v(node, base + 13)})
    return events


def share_errors(share, caps, state="after"):
    """Each node's error against the charge-weighted average of the two levels before the share,
    after the share opens or, with state "closed", while it is closed before the strobe."""
    first, second = BLOCKS[share["block"]]
    c1, c2 = caps[first], caps[second]
    average = (c1 * share["before"][0] + c2 * share["before"][1]) / (c1 + c2)
    return average, share[state][0] - average, share[state][1] - average


# ngspice runs

ERROR_LINE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DONE = "blocks_done"


def complete_deck(template, corner, lines=(), mismatch_seed=None):
    """A deck from model/decks with the corner's header, netlist and the given lines."""
    path = os.path.join(DECKS, template)
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such deck")
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT).splitlines()
    if not text or not text[0].strip() or text[0].startswith((".", "*")):
        raise BlockError(f"{template}: no title line")
    head = [text[0], f".include {corner.header}"]
    if mismatch_seed is not None:
        head.append(".param MC_MM_SWITCH=1")
    head += [f".include {corner.netlist}", *lines]
    body = text[1:]
    if mismatch_seed is not None:
        controls = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
        if len(controls) != 1:
            raise BlockError(f"{template}: expected one .control line")
        body.insert(controls[0] + 1, f"pre_setseed {mismatch_seed}")
    if not any(line.strip().lower() == "set num_threads=1" for line in body):
        raise BlockError(f"{template}: no 'set num_threads=1'")
    return "\n".join(head + body) + "\n"


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run_deck(folder, deck):
    """Run one deck in its own folder; the log text, or BlockError on any failure."""
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, "run.log")
    start = time.time()
    with open(log_path, "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    errors = log_errors(text)
    if code:
        raise BlockError(f"{folder}: ngspice exited with {code}, see {log_path}")
    if errors:
        raise BlockError(f"{folder}: {errors[0]} (see {log_path})")
    if not any(line.strip() == DONE for line in text.splitlines()):
        raise BlockError(f"{folder}: the deck did not finish, see {log_path}")
    return text, time.time() - start


class Pool:
    """At most two ngspice runs at a time."""

    def __init__(self, corner, out, workers=2):
        self.corner = corner
        self.out = out
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.times = {}

    def run(self, tag, template, lines=(), mismatch_seed=None):
        folder = os.path.join(self.out, tag)
        text, seconds = run_deck(folder, complete_deck(template, self.corner, lines, mismatch_seed))
        self.times[tag] = seconds
        return text, folder

    def submit(self, tag, template, lines=(), mismatch_seed=None):
        return self.executor.submit(self.run, tag, template, lines, mismatch_seed)


# Measurements

FRAMES = ((3, 2, 1, 0), (2, 1, 0, 3), (1, 0, 3, 2), (0, 3, 2, 1))
FRAME_PERIOD = 15
FRAME_CYCLES = 2
FRAME_INPUT = 1.10
COMMON_UNITS = 5
FRAME_COLUMNS = ["bus_t", "bus_b", *NODES, *("out_" + node for node in NODES)]
AC_FREQUENCY = 100e3


def frame_lines(quadrants):
    """Stimulus of a frame deck. The comparators load the reference outputs but never strobe:
    a strobing frame gave every event within 1 uV of this at typical and ran a third longer."""
    last = 15 + FRAME_PERIOD * FRAME_CYCLES + 7
    sources = [line if not line.startswith("VSTROBE ") else "VSTROBE strobe 0 0"
               for line in control_sources(quadrants, last, FRAME_PERIOD)]
    return [*sources,
            f".param refp={VREFP} refn={VREFN} vin={FRAME_INPUT}",
            f".csparam tstop={edge_time(last) + 2e-9:.6e}"]


def node_figures(folder):
    """Capacitance of every node and of the held input, and the couplings between them."""
    names = [*NODES, "bus_t", "bus_b", "hold"]
    top = read_ac(os.path.join(folder, "probe_top.txt"), names)
    bottom = read_ac(os.path.join(folder, "probe_bottom.txt"), names)
    bus = read_ac(os.path.join(folder, "probe_bus.txt"), names)
    omega = 2 * math.pi * AC_FREQUENCY

    def capacitance(run, name):
        if abs(run[name]) == 0:
            raise BlockError(f"no response at {name}")
        value = (1 / run[name]).imag / omega
        if not value > 0:
            raise BlockError(f"capacitance of {name} is {value:g} F")
        return value

    caps, mate, bus_coupling = {}, {}, {}
    for node in NODES:
        probed, other = (top, bottom) if is_top(node) else (bottom, top)
        caps[node] = 1e15 * capacitance(probed, node)
        mate[node] = 1e6 * (other[node] / other[MATE[node]]).real
        bus_coupling[node] = 1e6 * (bus[node] / bus[bus_of(node)]).real
    caps["hold"] = 1e15 * capacitance(top, "hold")
    return caps, mate, bus_coupling


def node_wiring(netlist_path):
    """Extracted wiring capacitance on each node of the drawn pair, fF."""
    try:
        with open(netlist_path) as handle:
            total = pair_cp.node_capacitance(pair_cp.subcircuit(handle.read(), "basq_refpair"))
    except (OSError, pair_cp.NetlistError) as error:
        raise BlockError(f"wiring of the pair: {error}")
    missing = [node for node in NODES[:4] if node not in total]
    if missing:
        raise BlockError(f"no wiring capacitance on {', '.join(missing)}")
    return {node: total[node] for node in NODES[:4]}


def comp_offsets(text):
    figures = read_figures(text, ["offset_mv_1", "offset_mv_2", "offset_mv_3"])
    return [figures["offset_mv_1"], figures["offset_mv_2"], figures["offset_mv_3"]]


COMP_LEVELS = (0, 2, 4)
CHARGE_CAP = 2e-12


def comp_charges(folder):
    """Charge drawn from the held node at each d, fC: from the sampling instant to the first
    strobe, and over the cycle of the first strobe."""
    names = [f"vs{k}" for k in range(5)]
    data = read_waves(os.path.join(folder, "held.txt"), names)
    # comp_charge.sp starts on edge 10: the sampling instant is edge 14, the strobes 20 and 34
    sampled, first, second = 4 * TCLK, 10 * TCLK - SETTLED, 24 * TCLK - SETTLED
    before = [1e15 * CHARGE_CAP * (at(data, name, sampled) - at(data, name, first)) for name in names]
    cycle = [1e15 * CHARGE_CAP * (at(data, name, first) - at(data, name, second)) for name in names]
    return before, cycle


# sampler.sp starts one edge before the frame, so its sampling instant (edge 14) is 15 edges in
SAMPLING_INSTANT = 15 * TCLK


def sampler_figures(folder):
    """Pedestal at each level in mV, and the bootstrap top plate while tracking."""
    names = [f"vs{k}" for k in range(5)]
    data = read_waves(os.path.join(folder, "held.txt"), names + ["ct"])
    instant = SAMPLING_INSTANT
    pedestal = [1e3 * (at(data, name, instant + 180e-9) - level) for name, level in zip(names, LEVELS)]
    return pedestal, at(data, "ct", instant - SETTLED)


# buf_offset.sp: the stored level is read 4 edges after auto-zero ends, the other end of the
# span 240 ns after the node steps there
BUFFER_COLUMNS = ["top1", "top2", "top3", "bot1", "bot2", "bot3"]
BUFFER_READS = (6 * TCLK, 440e-9)


def buffer_errors(folder):
    """Follower error of each buffer in mV, at its stored level and across the span."""
    data = read_waves(os.path.join(folder, "buffers.txt"), BUFFER_COLUMNS)
    return {name: [1e3 * at(data, name, when) for when in BUFFER_READS] for name in BUFFER_COLUMNS}


def share_noise(caps, temp_c):
    """kT/C that the share switch leaves on each node, in mV rms.

    The switch only moves charge between the two nodes, so node n keeps kT C_m / (C_n (C_n + C_m)).
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    noise = {}
    for node in NODES:
        own, other = 1e-15 * caps[node], 1e-15 * caps[MATE[node]]
        noise[node] = 1e3 * math.sqrt(kt * other / (own * (own + other)))
    return noise


# Parameters

class Params:
    """Ordered parameters and the comment lines printed above them."""

    def __init__(self):
        self.values = {}
        self.lines = []

    def set(self, name, value):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BlockError(f"bad parameter name {name}")
        if name in self.values:
            raise BlockError(f"{name} set twice")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{name} is {value}")
        self.values[name] = float(value)
        self.lines.append(f"{name} = {value:.6g}")

    def levels(self, prefix, values):
        for index, value in enumerate(values):
            self.set(f"{prefix}_l{index}", value)

    def note(self, text):
        self.lines.append(f"# {text}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def required_names(nominal):
    """Every parameter of a run, with or without the mismatch seeds and noise decks."""
    levels = [f"_l{index}" for index in range(5)]
    names = ["vdd_v", "temp_c", "vrefp_v", "vrefn_v", "hold_cap_ff"]
    names += ["sampler_pedestal_mv" + suffix for suffix in levels]
    names += ["comp_offset_mv_l0", "comp_offset_mv_l2", "comp_offset_mv_l4"]
    names += [f"comp_charge_fc_d{index}" for index in range(5)]
    for buffer in ("buf", "buf3"):
        names += [f"{buffer}_err_mv_{side}{suffix}" for side in ("top", "bot") for suffix in levels]
    for kind in ("pair", "big", "small"):
        names += [f"write_err_mv_{kind}{suffix}" for suffix in levels]
        names += [f"src_err_mv_{kind}{suffix}" for suffix in levels]
    for node in NODES:
        names += [f"share_err_mv_{node}{suffix}" for suffix in levels]
        names.append(f"node_cap_ff_{node}")
    names += [f"node_wire_ff_{node}" for node in NODES[:4]]

    # beyond the interface: what a model needs to follow the transistors event by event
    names += [f"comp_charge_first_fc_d{index}" for index in range(5)]
    for node in NODES:
        names += [f"bus_coupling_ppm_{node}", f"mate_coupling_ppm_{node}", f"write_sample_err_mv_{node}"]
        names += [f"share_closed_err_mv_{node}{suffix}" for suffix in levels]
    for node in ("la", "lb", "uphi", "uplo", "dnhi", "dnlo"):
        names += [f"share_first_err_mv_{node}", f"share_first_closed_err_mv_{node}"]
    for node in NODES[4:]:
        names += [f"share_diff_mv_per_v_{node}", f"share_closed_diff_mv_per_v_{node}"]
    for kind in ("pair", "big", "small"):
        names += [f"src_hold_err_mv_{kind}{suffix}" for suffix in levels]
    names += ["write_unit_mv_pair", "write_unit_mv_small"]
    names += [f"bufq_err_mv_{side}{suffix}" for side in ("top", "bot") for suffix in levels]

    if not nominal:
        names += ["sampler_noise_mv", "comp_offset_sigma_mv", "comp_noise_mv",
                  "buf_offset_sigma_mv", "buf3_offset_sigma_mv", "buf_offset_sigma_span_mv",
                  "buf3_offset_sigma_span_mv"]
        names += [f"write_noise_mv_{kind}" for kind in ("pair", "big", "small")]
        names += [f"share_noise_mv_{block}" for block in ("pair", "up", "down")]
        names += [f"share_noise_mv_{node}" for node in NODES]
    return names


def frame_parameters(frames, caps, mate, bus_coupling, params):
    """Switch-event and buffer tables from the frame decks."""
    writes, samples, sources, held, buffers = {}, {}, {}, {}, {}
    shares, first_shares = {}, {}
    closed, first_closed = {}, {}
    for events in frames:
        for event in events["write"]:
            node = event["node"]
            entry = (event["level"], 1e3 * event["error"], event["units"])
            if event["cycle"]:
                writes.setdefault(KIND[node], []).append(entry)
            else:
                samples.setdefault(node, []).append(entry)
        for event in events["source"]:
            node = event["node"]
            sources.setdefault(KIND[node], []).append((event["level"], 1e3 * event["error"]))
            coupled = 1e-6 * (bus_coupling[node] * event["bus_step"] + mate[node] * event["mate_step"])
            held.setdefault(KIND[node], []).append((event["level"], 1e3 * (event["held"] - coupled)))
        for event in events["share"]:
            difference = event["before"][0] - event["before"][1]
            for state, later, first in (("after", shares, first_shares), ("closed", closed, first_closed)):
                average, first_error, second_error = share_errors(event, caps, state)
                for node, error, sign in zip(BLOCKS[event["block"]], (first_error, second_error), (1, -1)):
                    target = first if event["cycle"] == 1 else later
                    target.setdefault(node, []).append((average, 1e3 * error, sign * difference))
        for event in events["buffer"]:
            side = "top" if is_top(event["node"]) else "bot"
            buffers.setdefault((BUFFER[event["node"]], side), []).append((event["level"], 1e3 * event["error"]))

    params.note("recycling writes: node - bus after the write opens, with 5 switch units opening on the bus")
    for kind in ("pair", "big", "small"):
        points = [(level, error) for level, error, _ in writes[kind]]
        counts = sorted({units for _, _, units in writes[kind]})
        if len(counts) > 1:
            values, residual, per_unit = fit_levels(points, [units for _, _, units in writes[kind]], COMMON_UNITS)
        else:
            values, residual, per_unit = fit_levels(points)
        params.note(f"{kind}: {len(points)} writes with {' or '.join(map(str, counts))} units, rms off the fit {residual:.4f} mV")
        params.levels(f"write_err_mv_{kind}", values)
        if len(counts) > 1:
            params.set(f"write_unit_mv_{kind}", per_unit)
    params.note("sample-phase writes: node - bench reference just before the first share, 6 switch units on each bus")
    for node in NODES:
        params.set(f"write_sample_err_mv_{node}", mean([error for _, error, _ in samples[node]]))

    params.note("source release: change of the source node when its source switch opens")
    for kind in ("pair", "big", "small"):
        values, residual, _ = fit_levels(sources[kind])
        params.note(f"{kind}: {len(sources[kind])} releases, rms off the fit {residual:.4f} mV")
        params.levels(f"src_err_mv_{kind}", values)
    params.note("source hold: change of the source node from its source closing to the writes opening,")
    params.note("less bus_coupling times the bus step and mate_coupling times the mate's step")
    for kind in ("pair", "big", "small"):
        values, residual, _ = fit_levels(held[kind])
        params.note(f"{kind}: {len(held[kind])} sources, rms off the fit {residual:.4f} mV")
        params.levels(f"src_hold_err_mv_{kind}", values)

    # The share error grows with the difference between the two levels: cycle 1 shares
    # 1.35 V with 0.85 V and later cycles levels 125 mV apart or less, so the first share of a
    # frame has its own figures. A quarter's tables hold a share of two equal levels, and each
    # of its nodes adds a term per volt of its level less its mate's. LEFT and RIGHT share in
    # every other cycle only, so the table of a pair node holds its own later shares as they
    # came (cycle 3 for LEFT, cycle 2 for RIGHT).
    for state, later, prefix in (("after the share opens", shares, "share"),
                                 ("while closed, just before the strobe", closed, "share_closed")):
        params.note(f"shares: node - charge-weighted average with node_cap_ff, {state}")
        for node in NODES:
            points = [(level, error) for level, error, _ in later[node]]
            differences = [difference for _, _, difference in later[node]]
            if KIND[node] == "pair":
                values, residual, slope = fit_levels(points)
            else:
                values, residual, slope = fit_levels(points, differences, 0.0)
            params.note(f"{node}: {len(points)} shares after the first, rms off the fit {residual:.4f} mV")
            params.levels(f"{prefix}_err_mv_{node}", values)
            if KIND[node] != "pair":
                params.set(f"{prefix}_diff_mv_per_v_{node}", slope)
    params.note("first share of a frame (cycle 1, levels 500 mV apart) at its own level: open, then closed")
    for node in NODES:
        if node in first_shares:
            params.note(f"{node} at {mean([level for level, _, _ in first_shares[node]]):.4f} V")
            params.set(f"share_first_err_mv_{node}", mean([error for _, error, _ in first_shares[node]]))
            params.set(f"share_first_closed_err_mv_{node}", mean([error for _, error, _ in first_closed[node]]))

    params.note("buffers: output - node; buf the drawn pair's, buf3 the quarters' 3-Cu, bufq the quarters' 1-Cu")
    for buffer in ("buf", "buf3", "bufq"):
        for side in ("top", "bot"):
            values, residual, _ = fit_levels(buffers[(buffer, side)])
            params.note(f"{buffer} {side}: {len(buffers[(buffer, side)])} reads, rms off the fit {residual:.4f} mV")
            params.levels(f"{buffer}_err_mv_{side}", values)


def collect(corner, out, nominal, seeds):
    pool = Pool(corner, out)
    levels = [f".param level1={LEVELS[0]} level2={LEVELS[2]} level3={LEVELS[4]}"]

    # the sampler's noise deck holds the bootstrap capacitor at the level that the sampler
    # deck reads while tracking, so both run in one job
    def sampler(with_noise):
        done = {"sampler": pool.run("sampler", "sampler.sp")}
        if with_noise:
            ct_level = sampler_figures(done["sampler"][1])[1]
            done["sampler_noise"] = pool.run("sampler_noise", "sampler_noise.sp", [f".param ct_level={ct_level:.6f}"])
        return done

    jobs = {f"frame{index}": pool.submit(f"frame{index}", "frame.sp", frame_lines(quadrants))
            for index, quadrants in enumerate(FRAMES)}
    jobs["sampler"] = pool.executor.submit(sampler, not nominal)
    jobs["nodes"] = pool.submit("nodes", "nodes.sp")
    jobs["comp_offset"] = pool.submit("comp_offset", "comp_offset.sp", levels)
    jobs["comp_charge"] = pool.submit("comp_charge", "comp_charge.sp")
    if not nominal:
        jobs["comp_noise"] = pool.submit("comp_noise", "comp_noise.sp")
        jobs["write_noise"] = pool.submit("write_noise", "write_noise.sp")
        jobs["buf_offset"] = pool.submit("buf_offset", "buf_offset.sp")
        for seed in range(1, seeds + 1):
            jobs[f"comp_seed{seed}"] = pool.submit(f"comp_seed{seed}", "comp_offset.sp", levels, mismatch_seed=seed)
            jobs[f"buf_seed{seed}"] = pool.submit(f"buf_seed{seed}", "buf_offset.sp", mismatch_seed=seed)

    done = {}
    failures = []
    try:
        for tag, job in jobs.items():
            try:
                result = job.result()
            except BlockError as error:
                failures.append(str(error))
                continue
            if tag == "sampler":
                done.update(result)
            else:
                done[tag] = result
    finally:
        pool.executor.shutdown(cancel_futures=True)
    if failures:
        raise BlockError("; ".join(failures))
    return analyse(corner, done, nominal, seeds, pool.times)


def analyse(corner, done, nominal, seeds, times):
    """The parameters from the finished runs, each given as (log text, folder) by its tag."""
    params = Params()
    params.note("corner and bench reference")
    params.set("vdd_v", corner.vdd)
    params.set("temp_c", corner.temp)
    params.set("vrefp_v", VREFP)
    params.set("vrefn_v", VREFN)

    params.note("held nodes at 1.10 V, AC at 100 kHz with every switch open")
    caps, mate, bus_coupling = node_figures(done["nodes"][1])
    params.set("hold_cap_ff", caps["hold"])
    for node in NODES:
        params.set(f"node_cap_ff_{node}", caps[node])
    wiring = node_wiring(corner.netlist)
    for node in NODES[:4]:
        params.set(f"node_wire_ff_{node}", wiring[node])
    params.note("move of a held node per move of its bus, and of its block mate (ppm)")
    for node in NODES:
        params.set(f"bus_coupling_ppm_{node}", bus_coupling[node])
    for node in NODES:
        params.set(f"mate_coupling_ppm_{node}", mate[node])

    params.note("sampler: VS - VIN 180 ns after the sampling instant, comparators balanced")
    pedestal, _ = sampler_figures(done["sampler"][1])
    params.levels("sampler_pedestal_mv", pedestal)

    params.note("comparators: offset after auto-zero, no mismatch")
    nominal_offsets = comp_offsets(done["comp_offset"][0])
    for level, offset in zip(COMP_LEVELS, nominal_offsets):
        params.set(f"comp_offset_mv_l{level}", offset)
    first, cycle = comp_charges(done["comp_charge"][1])
    params.note("charge drawn from VS over one cycle at a constant VS - reference of -100, -10, 0, 10, 100 mV")
    for index, value in enumerate(cycle):
        params.set(f"comp_charge_fc_d{index}", value)
    params.note("charge drawn from the sampling instant to the first strobe at the same differences")
    for index, value in enumerate(first):
        params.set(f"comp_charge_first_fc_d{index}", value)

    frames = []
    for index, quadrants in enumerate(FRAMES):
        data = read_waves(os.path.join(done[f"frame{index}"][1], "frame.txt"), FRAME_COLUMNS)
        frames.append(frame_events(data, quadrants, FRAME_PERIOD, FRAME_CYCLES))
    frame_parameters(frames, caps, mate, bus_coupling, params)

    if not nominal:
        params.note("noise estimates")
        params.set("sampler_noise_mv", read_figures(done["sampler_noise"][0], ["sampler_noise_mv"])["sampler_noise_mv"])
        noise = read_figures(done["comp_noise"][0], ["comp_noise_mv", "comp_gain"])
        params.set("comp_noise_mv", noise["comp_noise_mv"])
        kinds = [f"write_noise_mv_{kind}" for kind in ("pair", "big", "small")]
        for name, value in read_figures(done["write_noise"][0], kinds).items():
            params.set(name, value)
        kt = share_noise(caps, corner.temp)
        params.note("kT/C that a share leaves on each node; pair, up and down give that of the node a comparator reads")
        for node in NODES:
            params.set(f"share_noise_mv_{node}", kt[node])
        params.set("share_noise_mv_pair", rms([kt[node] for node in NODES[:4]]))
        params.set("share_noise_mv_up", kt["uphi"])
        params.set("share_noise_mv_down", kt["dnlo"])

        params.note(f"mismatch: each draw over seeds 1 to {seeds} of the kit's mismatch models, and the rms of the draws less the nominal")
        draws = []
        for seed in range(1, seeds + 1):
            for level, offset, reference in zip(COMP_LEVELS, comp_offsets(done[f"comp_seed{seed}"][0]), nominal_offsets):
                params.set(f"comp_offset_mv_seed{seed}_l{level}", offset)
                draws.append(offset - reference)
        params.set("comp_offset_sigma_mv", rms(draws))
        reference = buffer_errors(done["buf_offset"][1])
        spread = {"buf": ([], []), "buf3": ([], [])}
        for seed in range(1, seeds + 1):
            errors = buffer_errors(done[f"buf_seed{seed}"][1])
            for name in BUFFER_COLUMNS:
                buffer = "buf3" if name.endswith("3") else "buf"
                params.set(f"{buffer}_offset_mv_seed{seed}_{name}", errors[name][0])
                for read in range(2):
                    spread[buffer][read].append(errors[name][read] - reference[name][read])
        for buffer in ("buf", "buf3"):
            params.set(f"{buffer}_offset_sigma_mv", rms(spread[buffer][0]))
            params.set(f"{buffer}_offset_sigma_span_mv", rms(spread[buffer][1]))

    params.note("ngspice run times (s): " + ", ".join(f"{tag} {seconds:.0f}" for tag, seconds in sorted(times.items())))
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="run folder; params.txt is written there")
    parser.add_argument("--nominal", action="store_true", help="no mismatch seeds and no noise decks")
    parser.add_argument("--seeds", type=int, default=4, help="mismatch seeds (default 4)")
    args = parser.parse_args(argv)

    start = time.time()
    out = os.path.abspath(args.out)
    result = os.path.join(out, "params.txt")
    try:
        if args.seeds < 2:
            raise BlockError("at least two mismatch seeds are needed for a spread")
        os.makedirs(out, exist_ok=True)
        if os.path.exists(result):
            os.remove(result)
        corner = Corner(os.environ)
        params = collect(corner, out, args.nominal, args.seeds)
        missing = [name for name in required_names(args.nominal) if name not in params.values]
        if missing:
            raise BlockError(f"missing parameters: {', '.join(missing)}")
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1

    params.note(f"{time.time() - start:.0f} s in all")
    text = params.text()
    with open(result + ".part", "w") as handle:
        handle.write(f"# Generated by tools/model_blocks.py at corner {corner.name}; do not edit.\n" + text)
    os.replace(result + ".part", result)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
