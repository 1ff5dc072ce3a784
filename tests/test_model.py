import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
from basq_measure import ideal_code, ideal_levels, quadrants  # noqa: E402

VREFP, VREFN = 1.35, 0.85
LSB = (VREFP - VREFN) / 256
SEQUENCE = [27, 62, 108, 177, 193, 198]
NODES = ["la", "lb", "ra", "rb", "uphi", "uplo", "dnhi", "dnlo"]


NOISE_NAMES = ["sampler_noise_mv", "comp_noise_mv", "share_noise_mv_pair", "share_noise_mv_up",
               "share_noise_mv_down"] + [f"write_noise_mv_{kind}" for kind in ("pair", "big", "small")]
MISMATCH_NAMES = ["comp_offset_sigma_mv", "buf_offset_sigma_mv", "buf3_offset_sigma_mv"]


def parameter_names():
    levels = [f"_l{level}" for level in range(5)]
    names = ["vdd_v", "temp_c", "vrefp_v", "vrefn_v", "hold_cap_ff"] + NOISE_NAMES + MISMATCH_NAMES
    names += ["sampler_pedestal_mv" + suffix for suffix in levels]
    names += [f"comp_offset_mv_l{level}" for level in (0, 2, 4)]
    names += [f"comp_charge{first}_fc_d{point}" for first in ("", "_first") for point in range(5)]
    for buffer in ("buf", "buf3", "bufq"):
        names += [f"{buffer}_err_mv_{side}{suffix}" for side in ("top", "bot") for suffix in levels]
    for kind in ("pair", "big", "small"):
        names += [f"{event}_err_mv_{kind}{suffix}" for event in ("write", "src", "src_hold") for suffix in levels]
    names += ["write_unit_mv_pair", "write_unit_mv_small"]
    for node in NODES:
        names += [f"share_err_mv_{node}{suffix}" for suffix in levels]
        names += [f"share_closed_err_mv_{node}{suffix}" for suffix in levels]
        names += [f"node_cap_ff_{node}", f"bus_coupling_ppm_{node}", f"mate_coupling_ppm_{node}",
                  f"write_sample_err_mv_{node}"]
    for node in ("la", "lb", "uphi", "uplo", "dnhi", "dnlo"):
        names += [f"share_first_err_mv_{node}", f"share_first_closed_err_mv_{node}"]
    for node in NODES[4:]:
        names += [f"share_diff_mv_per_v_{node}", f"share_closed_diff_mv_per_v_{node}"]
    return names


def every_level(prefix, value):
    return {f"{prefix}_l{level}": value for level in range(5)}


def quiet_params(**changes):
    """Every parameter of an ideal converter, with changes on top."""
    values = {name: 0.0 for name in parameter_names()}
    values.update(vdd_v=1.8, temp_c=27, vrefp_v=VREFP, vrefn_v=VREFN, hold_cap_ff=2000)
    for node in NODES:
        values[f"node_cap_ff_{node}"] = 600.0 if node in ("uphi", "dnlo") else 200.0
    values.update(changes)
    return values


def write_params(path, values, drop=()):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if name not in drop))
    return str(path)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.compile_model(str(tmp_path_factory.mktemp("model")))


def run(program, tmp_path, params, plusargs):
    return subprocess.run(["vvp", "-n", program, f"+params={params}"] + plusargs, cwd=tmp_path,
                          capture_output=True, text=True)


def sequence_levels(program, tmp_path, values, plusargs=(), codes=SEQUENCE):
    params = write_params(tmp_path / "params.txt", values)
    levels = tmp_path / "levels.txt"
    result = run(program, tmp_path, params, ["+mode=sequence", "+codes_in=" + ",".join(map(str, codes)),
                                             f"+levels={levels}", *plusargs])
    assert result.returncode == 0, result.stdout + result.stderr
    lines = levels.read_text().splitlines()
    assert lines[0] == "frame cycle th1 mid th2 vs"
    rows = [line.split() for line in lines[1:]]
    assert len(rows) == 4 * len(codes)
    return [(int(row[0]), int(row[1]), *map(float, row[2:])) for row in rows]


def ramp_codes(program, tmp_path, values, points=520):
    params = write_params(tmp_path / "params.txt", values)
    codes = tmp_path / "codes.txt"
    result = run(program, tmp_path, params, ["+mode=ramp", f"+points={points}", f"+codes={codes}", "+noise=0"])
    assert result.returncode == 0, result.stdout + result.stderr
    return [int(line) for line in codes.read_text().split()]


def test_ideal_levels_on_every_strobe(program, tmp_path):
    rows = sequence_levels(program, tmp_path, quiet_params(), ["+noise=0"])
    for frame, cycle, th1, mid, th2, vs in rows:
        code = SEQUENCE[frame]
        ideal = ideal_levels(VREFP, VREFN, quadrants(code)[:cycle - 1])
        assert (th1, mid, th2) == pytest.approx(ideal, abs=1e-8)
        assert vs == pytest.approx(VREFN + (code + 0.5) * LSB, abs=1e-8)


def test_frames_and_cycles_in_order(program, tmp_path):
    rows = sequence_levels(program, tmp_path, quiet_params(), ["+noise=0"])
    assert [(row[0], row[1]) for row in rows] == [(frame, cycle) for frame in range(6) for cycle in range(1, 5)]


@pytest.mark.parametrize("side, shifts", [("top", (1e-3, 0.0)), ("bot", (0.0, 1e-3))])
def test_buffer_error_reaches_its_comparator(program, tmp_path, side, shifts):
    # +1 mV on the 3-Cu buffers of one side: the first cycle's V_TH1 (UP hi, top) or V_TH2
    # (DOWN lo, bottom) moves by exactly that, and MID stays
    changes = {f"buf3_err_mv_{side}_l{level}": 1.0 for level in range(5)}
    rows = sequence_levels(program, tmp_path, quiet_params(**changes), ["+noise=0"])
    for frame, cycle, th1, mid, th2, vs in rows:
        if cycle == 1:
            assert (th1 - 1.225, mid - 1.1, th2 - 0.975) == pytest.approx((shifts[0], 0.0, shifts[1]), abs=1e-8)


@pytest.mark.parametrize("node, shifts", [("uphi", (0.75e-3, 0.0, 0.0)), ("dnlo", (0.0, 0.0, 0.75e-3)),
                                          ("la", (0.0, 0.5e-3, 0.0))])
def test_sample_write_error_of_each_node(program, tmp_path, node, shifts):
    # UP hi and DOWN lo hold 3/4 of their quarter's charge and LEFT a half of the pair's, so
    # 1 mV on the node moves the first cycle's level by that part; the recycling tables stay out
    changes = {f"write_sample_err_mv_{node}": 1.0, **every_level("write_err_mv_big", 5.0),
               **every_level("write_err_mv_pair", 5.0)}
    rows = sequence_levels(program, tmp_path, quiet_params(**changes), ["+noise=0"])
    for frame, cycle, th1, mid, th2, vs in rows:
        if cycle == 1:
            assert (th1 - 1.225, mid - 1.1, th2 - 0.975) == pytest.approx(shifts, abs=1e-8)


def cycle_shifts(program, tmp_path, changes, code, cycle):
    """Levels of one cycle of one code less those of an ideal converter, in mV."""
    rows = sequence_levels(program, tmp_path, quiet_params(**changes), ["+noise=0"], codes=[code])
    ideal = ideal_levels(VREFP, VREFN, quadrants(code)[:cycle - 1])
    return tuple(1e3 * (level - want) for level, want in zip(rows[cycle - 1][2:5], ideal))


# Code 108 (quadrants 1, 2, 3, 0) takes LEFT a (1.1 V) onto the top bus in cycle 1 and DOWN lo
# (0.975 V) onto the bottom one. A step d of the top bus moves cycle 2's levels by 3/4, 1/2 and
# 1/4 of d, and a step of RIGHT b by 1/2 on MID alone.
@pytest.mark.parametrize("changes, shifts", [
    # LEFT a follows the top bus from VREFP to its own level, -250 mV
    ({"bus_coupling_ppm_la": 1000.0}, (-0.1875, -0.125, -0.0625)),
    # LEFT a follows LEFT b, written from 1.1 V to 0.975 V
    ({"mate_coupling_ppm_la": 1000.0}, (-0.09375, -0.0625, -0.03125)),
    (every_level("src_hold_err_mv_pair", 0.1), (0.075, 0.05, 0.025)),
    # LEFT b and RIGHT b open with 3 units on the bottom bus, 2 less than the tables'
    ({"write_unit_mv_pair": 0.1}, (0.0, -0.1, 0.0)),
    ({"write_unit_mv_small": 0.1}, (-0.05, 0.0, 0.0)),
    (every_level("write_err_mv_pair", 0.1), (0.0, 0.1, 0.0)),
])
def test_recycling_events_of_code_108(program, tmp_path, changes, shifts):
    assert cycle_shifts(program, tmp_path, changes, 108, 2) == pytest.approx(shifts, abs=1e-6)


# Code 177 (quadrants 2, 3, 0, 1) takes UP hi onto the top bus in cycle 1 and UP lo onto the
# bottom one in cycle 2, so a step of UP lo moves cycle 3's levels by 1/4, 1/2 and 3/4 of it.
@pytest.mark.parametrize("changes, cycle, shifts", [
    # the comparators read UP hi while the share is closed
    ({"share_first_closed_err_mv_uphi": 1.0}, 1, (1.0, 0.0, 0.0)),
    ({"share_first_closed_err_mv_uphi": 1.0}, 2, (0.0, 0.0, 0.0)),
    (every_level("share_closed_err_mv_uphi", 1.0), 1, (0.0, 0.0, 0.0)),
    (every_level("share_closed_err_mv_uphi", 1.0), 2, (1.0, 0.0, 0.0)),
    # UP hi 125 mV above UP lo before cycle 2's share, 31.25 mV before cycle 3's
    ({"share_closed_diff_mv_per_v_uphi": 1.0}, 2, (0.125, 0.0, 0.0)),
    ({"share_closed_diff_mv_per_v_uphi": 1.0}, 3, (0.03125, 0.0, 0.0)),
    # after the first share UP hi drives the top bus into cycle 2
    ({"share_first_err_mv_uphi": 1.0}, 2, (0.75, 0.5, 0.25)),
    (every_level("share_err_mv_uphi", 1.0), 2, (0.0, 0.0, 0.0)),
    (every_level("share_err_mv_uplo", 1.0), 3, (0.25, 0.5, 0.75)),
    # UP lo 125 mV below UP hi before cycle 2's share
    ({"share_diff_mv_per_v_uplo": 1.0}, 3, (-0.03125, -0.0625, -0.09375)),
    # UP lo's buffer error reaches the bus but not UP lo itself, which holds into cycle 3
    (every_level("bufq_err_mv_bot", 1.0), 3, (0.0, 0.5, 0.75)),
    (every_level("bufq_err_mv_top", 1.0), 3, (0.0, 0.0, 0.0)),
])
def test_share_and_buffer_events_of_code_177(program, tmp_path, changes, cycle, shifts):
    assert cycle_shifts(program, tmp_path, changes, 177, cycle) == pytest.approx(shifts, abs=1e-6)


@pytest.mark.parametrize("name, moved", [("comp_charge_first_fc", (-1.5, -1.5)), ("comp_charge_fc", (0.0, -1.5))])
def test_comparator_charge_of_the_first_strobe(program, tmp_path, name, moved):
    # three comparators drawing 1 fC each from 2000 fF: -1.5 mV on VS, before the first strobe
    # or after each strobe
    changes = {f"{name}_d{point}": 1.0 for point in range(5)}
    rows = sequence_levels(program, tmp_path, quiet_params(**changes), ["+noise=0"], codes=[27])
    held = VREFN + 27.5 * LSB
    assert (1e3 * (rows[0][5] - held), 1e3 * (rows[1][5] - held)) == pytest.approx(moved, abs=1e-6)


def test_charge_sharing_follows_the_node_capacitance(program, tmp_path):
    # la 3 times lb: MID of the first cycle at 3/4 of the way to VREFP
    rows = sequence_levels(program, tmp_path, quiet_params(node_cap_ff_la=600.0), ["+noise=0"])
    assert rows[0][3] == pytest.approx(0.75 * VREFP + 0.25 * VREFN, abs=1e-8)


@pytest.fixture(scope="module")
def ideal_ramp(program, tmp_path_factory):
    return ramp_codes(program, tmp_path_factory.mktemp("ramp"), quiet_params())


def test_ideal_codes_of_a_ramp(ideal_ramp):
    wrong = 0
    for index, code in enumerate(ideal_ramp):
        level = VREFN - 2 * LSB + (VREFP - VREFN + 4 * LSB) * index / len(ideal_ramp)
        # a level exactly on a code edge may round either way
        if abs((level - VREFN) / LSB - round((level - VREFN) / LSB)) > 1e-6:
            wrong += code != ideal_code(level, VREFP, VREFN)
    assert wrong == 0
    assert ideal_ramp[0] == 0 and ideal_ramp[-1] == 255


@pytest.mark.parametrize("name, shift", [("comp_offset_mv", -0.5), ("sampler_pedestal_mv", +0.5)])
def test_offset_signs(program, tmp_path, ideal_ramp, name, shift):
    # half a LSB of comparator offset lowers the codes, half a LSB of pedestal raises them
    levels = (0, 2, 4) if name == "comp_offset_mv" else range(5)
    changes = {f"{name}_l{level}": 1e3 * LSB / 2 for level in levels}
    moved = ramp_codes(program, tmp_path, quiet_params(**changes))
    inner = [index for index, code in enumerate(ideal_ramp) if 0 < code < 255]
    mean = sum(moved[index] - ideal_ramp[index] for index in inner) / len(inner)
    assert mean == pytest.approx(shift, abs=0.15)


def test_noise_repeats_with_its_seed(program, tmp_path):
    noisy = quiet_params(write_noise_mv_pair=0.1, comp_noise_mv=0.2, sampler_noise_mv=0.1)
    first = sequence_levels(program, tmp_path, noisy, ["+noise_seed=3"])
    again = sequence_levels(program, tmp_path, noisy, ["+noise_seed=3"])
    other = sequence_levels(program, tmp_path, noisy, ["+noise_seed=4"])
    silent = sequence_levels(program, tmp_path, noisy, ["+noise=0"])
    assert first == again
    assert first != other
    assert first != silent


def test_share_noise_keeps_the_charge(program, tmp_path):
    # Only UP shares with noise. After cycle 1, code 198 (q = 3) takes V_BOT from UP lo and code 177
    # (q = 2) takes V_TOP from UP hi, so the cycle-2 MID shows each node's share of one draw: UP lo
    # (1 Cu) moves three times as far as UP hi (3 Cu), the other way.
    noisy = quiet_params(share_noise_mv_up=0.1)
    moved = []
    for code in (198, 177):
        rows = sequence_levels(program, tmp_path, noisy, ["+noise_seed=7"], codes=[code])
        moved.append(rows[1][3] - ideal_levels(VREFP, VREFN, quadrants(code)[:1])[1])
    assert 1e-6 < abs(moved[1]) < 1e-3
    assert moved[0] / moved[1] == pytest.approx(-3.0, rel=2e-3)


def test_mismatch_only_with_a_seed(program, tmp_path):
    spread = quiet_params(buf3_offset_sigma_mv=1.0)
    nominal = sequence_levels(program, tmp_path, spread, ["+noise=0", "+mismatch_seed=0"])
    drawn = sequence_levels(program, tmp_path, spread, ["+noise=0", "+mismatch_seed=5"])
    assert nominal[0][2] == pytest.approx(1.225, abs=1e-8)
    assert 1e-6 < abs(drawn[0][2] - 1.225) < 5e-3
    assert drawn[0][3] == pytest.approx(1.1, abs=1e-8)


@pytest.mark.parametrize("case", ["missing", "missing event", "missing first share", "garbled", "no file",
                                  "reference", "noise", "mismatch"])
def test_bad_parameters_stop_the_run(program, tmp_path, case):
    values = quiet_params()
    plusargs = ["+noise=0"]
    if case == "missing":
        params = write_params(tmp_path / "params.txt", values, drop=["share_err_mv_dnlo_l3"])
    elif case == "missing event":
        params = write_params(tmp_path / "params.txt", values, drop=["bus_coupling_ppm_rb"])
    elif case == "missing first share":
        params = write_params(tmp_path / "params.txt", values, drop=["share_first_closed_err_mv_lb"])
    elif case == "garbled":
        params = write_params(tmp_path / "params.txt", values)
        with open(params, "a") as handle:
            handle.write("comp_noise_mv 0.2\n")
    elif case == "reference":
        params = write_params(tmp_path / "params.txt", dict(values, vrefp_v=1.2))
    elif case == "noise":
        params = write_params(tmp_path / "params.txt", values, drop=["sampler_noise_mv"])
        plusargs = ["+noise=1"]
    elif case == "mismatch":
        params = write_params(tmp_path / "params.txt", values, drop=["buf3_offset_sigma_mv"])
        plusargs = ["+noise=0", "+mismatch_seed=3"]
    else:
        params = str(tmp_path / "absent.txt")
    result = run(program, tmp_path, params, ["+mode=sequence", "+codes_in=27",
                                             f"+levels={tmp_path / 'levels.txt'}", *plusargs])
    assert result.returncode != 0
    assert "basq_model" in result.stdout + result.stderr


def test_noise_and_spread_are_not_needed_when_off(program, tmp_path):
    values = {name: value for name, value in quiet_params().items() if name not in NOISE_NAMES + MISMATCH_NAMES}
    rows = sequence_levels(program, tmp_path, values, ["+noise=0", "+mismatch_seed=0"])
    assert rows[0][2:5] == pytest.approx((1.225, 1.1, 0.975), abs=1e-8)


def test_sine_codes_of_an_ideal_converter(program, tmp_path):
    params = write_params(tmp_path / "params.txt", quiet_params())
    codes = tmp_path / "codes.txt"
    result = run(program, tmp_path, params, ["+mode=sine", "+cycles=3", "+points=64", f"+codes={codes}"])
    assert result.returncode == 0, result.stdout + result.stderr
    values = [int(line) for line in codes.read_text().split()]
    # full scale is half a LSB inside the span, phase 0.3 rad at the first recorded code
    expected = [ideal_code(1.1 + 127.5 * LSB * math.sin(2 * math.pi * 3 * index / 64 + 0.3), VREFP, VREFN)
                for index in range(64)]
    assert values == expected
