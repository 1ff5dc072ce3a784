import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_blocks as blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# Printed figures

OFFSETS = ["offset_mv_1", "offset_mv_2", "offset_mv_3"]


def test_figures_of_a_log():
    figures = blocks.read_figures(read("model_blocks_log.txt"), OFFSETS)
    assert figures == pytest.approx({"offset_mv_1": -0.012207, "offset_mv_2": 0.134277, "offset_mv_3": 0.36377})
    assert blocks.comp_offsets(read("model_blocks_log.txt")) == pytest.approx([-0.012207, 0.134277, 0.36377])


@pytest.mark.parametrize("name", ["model_blocks_log_garbled.txt", "model_blocks_log_nan.txt",
                                  "model_blocks_log_twice.txt", "model_blocks_log_failed.txt"])
def test_garbled_missing_or_repeated_figures_fail(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(read(name), OFFSETS)


def test_error_lines_of_a_failed_run():
    errors = blocks.log_errors(read("model_blocks_log_failed.txt"))
    assert len(errors) == 3
    assert blocks.log_errors(read("model_blocks_log.txt")) == []


# Capacitance and coupling from the AC probes

def test_node_figures_known_answer():
    caps, mate, bus = blocks.node_figures(case("model_blocks_nodes"))
    expected = {"la": 290, "lb": 280, "ra": 300, "rb": 310, "uphi": 660, "uplo": 220, "dnhi": 230, "dnlo": 670,
                "hold": 2000}
    assert caps == pytest.approx(expected, rel=1e-6)
    assert mate == pytest.approx({"la": 620, "lb": 600, "ra": 580, "rb": 590,
                                  "uphi": 30, "uplo": 10, "dnhi": 20, "dnlo": 40}, rel=1e-6)
    assert bus == pytest.approx({"la": 970, "lb": 960, "ra": 950, "rb": 940,
                                 "uphi": -1, "uplo": 2, "dnhi": 3, "dnlo": -4}, rel=1e-5)


def test_complex_columns():
    values = blocks.read_ac(case("model_blocks_nodes/probe_top.txt"), ["la", "bus_t"])
    assert values["la"].imag == pytest.approx(-1 / (2 * math.pi * 1e5 * 290e-15), rel=1e-6)
    assert values["bus_t"] == pytest.approx(1e-3)


@pytest.mark.parametrize("name", ["model_blocks_ac_garbled.txt", "model_blocks_ac_short.txt",
                                  "measure_empty.txt", "no_such_file.txt"])
def test_garbled_or_missing_ac_data_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_ac(case(name), ["la", "lb"])


def test_negative_capacitance_fails(tmp_path):
    for name in ("probe_top.txt", "probe_bottom.txt", "probe_bus.txt"):
        text = read(os.path.join("model_blocks_nodes", name))
        if name == "probe_top.txt":
            header, values = text.splitlines()
            words = values.split()
            words[2] = words[2].lstrip("-")  # la's imaginary part turned positive
            text = header + "\n " + " ".join(words) + "\n"
        (tmp_path / name).write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.node_figures(str(tmp_path))


def test_wiring_of_the_pair():
    # la 2.75 fF, lb 1.75 fF, ra 1.2 fF, rb 0.6 fF in the extracted netlist case
    wiring = blocks.node_wiring(case("pair_cp_extracted.spice"))
    assert wiring == pytest.approx({"la": 2.75, "lb": 1.75, "ra": 1.2, "rb": 0.6})
    for name in ("pair_cp_no_rb.spice", "pair_cp_garbled.spice", "no_such_file.spice"):
        with pytest.raises(blocks.BlockError):
            blocks.node_wiring(case(name))


# Fits and spreads

def test_fit_of_a_parabola_reads_the_levels():
    points = [(x, 0.1 + 0.2 * (x - 1.1) - 0.5 * (x - 1.1) ** 2) for x in (0.86, 0.95, 1.05, 1.2, 1.3, 1.34)]
    values, residual, _ = blocks.fit_levels(points)
    expected = [0.1 + 0.2 * (level - 1.1) - 0.5 * (level - 1.1) ** 2 for level in blocks.LEVELS]
    assert values == pytest.approx(expected, abs=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


def test_fit_with_a_unit_term_reads_five_units():
    points, units = [], []
    for x in (0.85, 0.975, 1.1, 1.225, 1.35):
        for count in (3, 5):
            points.append((x, 0.15 - 0.1 * (x - 1.1) + 0.012 * (count - 5)))
            units.append(count)
    values, residual, per_unit = blocks.fit_levels(points, units, 5)
    assert per_unit == pytest.approx(0.012)
    assert values == pytest.approx([0.15 - 0.1 * (level - 1.1) for level in blocks.LEVELS])
    assert values[0] > values[4]


def test_fit_holds_beyond_its_reach():
    values, _, _ = blocks.fit_levels([(1.2, 1.0), (1.3, 2.0)])
    # a line through the points, read at most 70 mV beyond them
    assert values[4] == pytest.approx(2.5)
    assert values[3] == pytest.approx(1.25)
    assert values[0] == pytest.approx(0.3)
    assert blocks.fit_levels([(1.0, -0.3), (1.0, -0.1)])[0] == pytest.approx([-0.2] * 5)


def test_fit_without_events_or_with_nan_fails():
    with pytest.raises(blocks.BlockError):
        blocks.fit_levels([])
    with pytest.raises(blocks.BlockError):
        blocks.fit_levels([(1.0, float("nan")), (1.1, 0.0)])
    with pytest.raises(blocks.BlockError):
        blocks.fit_levels([(1.0, 0.0), (1.1, 0.0)], [5, 5], 5)


def test_rms():
    assert blocks.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(blocks.BlockError):
        blocks.rms([])


def test_share_error_against_the_weighted_average():
    caps = {"uphi": 600.0, "uplo": 200.0}
    share = {"block": "up", "before": (1.35, 0.85), "after": (1.2251, 1.2248)}
    average, big, small = blocks.share_errors(share, caps)
    assert average == pytest.approx(1.225)
    assert big == pytest.approx(0.0001)
    assert small == pytest.approx(-0.0002)


def test_share_noise_is_largest_on_the_small_node():
    caps = {node: 200.0 for node in blocks.NODES}
    caps.update({"uphi": 600.0, "dnlo": 600.0})
    noise = blocks.share_noise(caps, 26.85)
    kt = 1.380649e-23 * 300.0
    assert noise["la"] == pytest.approx(1e3 * math.sqrt(kt / 400e-15))
    assert noise["uplo"] == pytest.approx(1e3 * math.sqrt(kt * 600e-15 / (200e-15 * 800e-15)))
    assert noise["uphi"] == pytest.approx(noise["uplo"] / 3)


# Frame stimulus

def test_sample_phase_edges():
    quadrants = (3, 2, 1, 0)
    assert blocks.frame_controls(12, quadrants)["wr0"] == 1
    assert blocks.frame_controls(13, quadrants)["wr0"] == 0
    assert blocks.frame_controls(11, quadrants)["az"] == 1
    assert blocks.frame_controls(12, quadrants)["az"] == 0
    assert blocks.frame_controls(13, quadrants)["refsw"] == 1
    assert blocks.frame_controls(14, quadrants)["sample"] == 0


def test_cycle_one_follows_the_recycling_table():
    quadrants = (3, 0, 0, 0)
    # share 15 to 20, strobe on 20, sources from 22 and writes from 23 to 27
    assert [blocks.frame_controls(edge, quadrants)["sh0"] for edge in (14, 15, 20, 21)] == [0, 1, 1, 0]
    assert [blocks.frame_controls(edge, quadrants)["strobe"] for edge in (19, 20, 21)] == [0, 1, 0]
    lines = blocks.frame_controls(23, quadrants)
    # q = 3: RIGHT a (the holder) and UP lo drive the buses, every other node is written
    assert [lines[f"src{i}"] for i in range(8)] == [0, 0, 1, 0, 0, 1, 0, 0]
    assert [lines[f"wr{i}"] for i in range(8)] == [1, 1, 0, 1, 1, 0, 1, 1]
    assert blocks.frame_controls(28, quadrants)["src2"] == 1
    assert blocks.frame_controls(28, quadrants)["wr0"] == 0
    assert blocks.frame_controls(29, quadrants)["src2"] == 0
    lines = blocks.frame_controls(23, (0, 0, 0, 0))
    assert [lines[f"src{i}"] for i in range(8)] == [0, 0, 0, 1, 0, 0, 1, 0]


def test_stretched_cycles_leave_an_idle_edge():
    quadrants = (1, 1, 1, 1)
    assert blocks.frame_controls(29, quadrants)["sh1"] == 1
    assert blocks.frame_controls(29, quadrants, period=15)["sh1"] == 0
    assert blocks.frame_controls(29, quadrants, period=15)["src0"] == 0
    assert blocks.frame_controls(30, quadrants, period=15)["sh1"] == 1
    # cycle 2: RIGHT generates, so q = 1 takes RIGHT a and DOWN lo as sources
    lines = blocks.frame_controls(37, quadrants, period=15)
    assert [lines[f"src{i}"] for i in range(8)] == [0, 0, 1, 0, 0, 0, 0, 1]
    assert blocks.frame_controls(31, quadrants, period=15)["midsel1"] == 1


def test_control_sources_switch_on_the_edges():
    lines = blocks.control_sources((3, 2, 1, 0), 22)
    by_name = {line.split()[0]: line for line in lines}
    az_fall = blocks.edge_time(12) * 1e9
    assert f"{az_fall:.4f}n {{vdd}} {az_fall + 0.2:.4f}n 0" in by_name["VAZ"]
    sample = by_name["VSAMPLE"]
    assert sample.startswith("VSAMPLE sample 0 PWL(0.0000n 0 ")
    assert f"{blocks.edge_time(blocks.FRAME_START) * 1e9 + 0.2:.4f}n {{vdd}}" in sample
    assert by_name["VSH0"].count("{vdd}") == 2


def test_frame_stimulus_holds_the_strobe_low():
    lines = blocks.frame_lines((3, 2, 1, 0))
    assert "VSTROBE strobe 0 0" in lines
    assert sum(line.startswith("VWR") for line in lines) == 8
    # the run ends 2 ns after edge 52, where cycle 3's share has opened
    assert lines[-1] == f".csparam tstop={blocks.edge_time(52) + 2e-9:.6e}"


# Events of a frame

def synthetic_frame(quadrants, changes, period=15, last=52):
    """Waveforms of every frame column, 1 ns apart, each level starting at its edge."""
    start = {name: 1.1 for name in blocks.FRAME_COLUMNS}
    for node in blocks.NODES:
        start[node] = 1.35 if blocks.is_top(node) else 0.85
        start["out_" + node] = start[node]
    start["bus_t"], start["bus_b"] = 1.35, 0.85
    steps = sorted(changes)
    data = {"time": []}
    data.update({name: [] for name in blocks.FRAME_COLUMNS})
    level = dict(start)
    stop = blocks.edge_time(last) + 2e-9
    index = 0
    for tick in range(int(stop / 1e-9) + 1):
        now = tick * 1e-9
        while index < len(steps) and blocks.edge_time(steps[index][0]) <= now:
            _, name, value = steps[index]
            level[name] = value
            index += 1
        data["time"].append(now)
        for name in blocks.FRAME_COLUMNS:
            data[name].append(level[name])
    return data


def test_events_of_a_synthetic_frame():
    quadrants = (3, 2, 1, 0)
    changes = [
        # sample-phase writes open on edge 13
        (13, "la", 1.35 + 100e-6), (13, "lb", 0.85 - 50e-6),
        # cycle 1: LEFT shares 15 to 21
        (15, "la", 1.1), (15, "lb", 1.1), (21, "la", 1.1 + 20e-6), (21, "lb", 1.1 - 30e-6),
        (19, "out_la", 1.1 - 40e-6),
        # sources for q = 3: ra on BUS_T, bus steps by +1 mV, rb written +375 mV
        (22, "bus_t", 1.351), (23, "rb", 1.225), (23, "ra", 1.35 + 250e-6),
        (29, "ra", 1.35 + 230e-6),
        # la written from BUS_T, opens on 28 with +0.13 mV
        (23, "la", 1.351), (28, "la", 1.351 + 130e-6),
    ]
    events = blocks.frame_events(synthetic_frame(quadrants, changes), quadrants, 15, 2)

    sample = {event["node"]: event for event in events["write"] if event["cycle"] == 0}
    assert 1e3 * sample["la"]["error"] == pytest.approx(0.1)
    assert 1e3 * sample["lb"]["error"] == pytest.approx(-0.05)
    assert sample["la"]["level"] == pytest.approx(1.35)
    assert sample["la"]["units"] == 6

    left = [event for event in events["share"] if event["block"] == "left" and event["cycle"] == 1][0]
    assert left["before"] == pytest.approx((1.35 + 100e-6, 0.85 - 50e-6))
    assert left["after"] == pytest.approx((1.1 + 20e-6, 1.1 - 30e-6))

    written = [event for event in events["write"] if event["cycle"] == 1 and event["node"] == "la"][0]
    assert 1e3 * written["error"] == pytest.approx(0.13)
    assert written["level"] == pytest.approx(1.351)
    assert written["units"] == 5

    source = [event for event in events["source"] if event["node"] == "ra" and event["cycle"] == 1][0]
    assert 1e3 * source["held"] == pytest.approx(0.25)
    assert 1e3 * source["error"] == pytest.approx(-0.02)
    assert 1e3 * source["bus_step"] == pytest.approx(1.0)
    assert source["mate_step"] == pytest.approx(0.375)
    assert [event["node"] for event in events["source"] if event["cycle"] == 1] == ["ra", "uplo"]

    read = [event for event in events["buffer"] if event["node"] == "la"][0]
    assert 1e3 * read["error"] == pytest.approx(-0.04)


def test_frame_too_short_fails():
    data = synthetic_frame((3, 2, 1, 0), [], last=30)
    with pytest.raises(blocks.BlockError):
        blocks.frame_events(data, (3, 2, 1, 0), 15, 2)


# Other decks' waveforms

def write_columns(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_charge_drawn_lowers_the_held_node(tmp_path):
    columns = [f"vs{k}" for k in range(5)]
    sampled, first, second = 4 * blocks.TCLK, 10 * blocks.TCLK - 1e-9, 24 * blocks.TCLK - 1e-9
    rows = []
    for now in (0.0, sampled, first, second, 26 * blocks.TCLK):
        # node k falls by k x 10 uV up to the first strobe and by 1 uV over the cycle
        drop = 0.0 if now <= sampled else 10e-6 if now <= first else 11e-6
        rows.append([now] + [1.1 - k * drop for k in range(5)])
    write_columns(tmp_path / "held.txt", columns, rows)
    before, cycle = blocks.comp_charges(str(tmp_path))
    assert before == pytest.approx([0.0, 0.02, 0.04, 0.06, 0.08])
    assert cycle == pytest.approx([0.0, 0.002, 0.004, 0.006, 0.008])


def test_pedestal_against_each_level(tmp_path):
    columns = [f"vs{k}" for k in range(5)] + ["ct"]
    instant = blocks.SAMPLING_INSTANT
    # VS tracks VIN exactly until the sampling instant and then keeps k x -20 uV
    rows = [[now] + [level - (20e-6 * k if now > instant else 0.0) for k, level in enumerate(blocks.LEVELS)] + [2.45]
            for now in (0.0, instant - 1e-9, instant + 1e-9, instant + 200e-9)]
    write_columns(tmp_path / "held.txt", columns, rows)
    pedestal, ct = blocks.sampler_figures(str(tmp_path))
    assert pedestal == pytest.approx([0.0, -0.02, -0.04, -0.06, -0.08])
    assert ct == pytest.approx(2.45)


def test_buffer_errors_at_both_reads(tmp_path):
    rows = [[now] + [(10e-6 if now < 200e-9 else -30e-6) * (k + 1) for k in range(6)]
            for now in (0.0, 190e-9, 210e-9, 450e-9)]
    write_columns(tmp_path / "buffers.txt", blocks.BUFFER_COLUMNS, rows)
    errors = blocks.buffer_errors(str(tmp_path))
    assert errors["top1"] == pytest.approx([0.01, -0.03])
    assert errors["bot3"] == pytest.approx([0.06, -0.18])
    (tmp_path / "buffers.txt").write_text(read("measure_garbled.txt"))
    with pytest.raises(blocks.BlockError):
        blocks.buffer_errors(str(tmp_path))


# Decks and parameters

class FakeCorner:
    header = "/kit/header.spice"
    netlist = "/run/cells.spice"


def test_deck_gets_header_netlist_and_seed():
    deck = blocks.complete_deck("comp_offset.sp", FakeCorner(), [".param level1=0.85"], mismatch_seed=3)
    lines = deck.splitlines()
    assert lines[1] == ".include /kit/header.spice"
    assert lines[2] == ".param MC_MM_SWITCH=1"
    assert lines[3] == ".include /run/cells.spice"
    assert lines[4] == ".param level1=0.85"
    assert lines[lines.index(".control") + 1] == "pre_setseed 3"
    assert "$ROOT" not in deck
    nominal = blocks.complete_deck("comp_offset.sp", FakeCorner())
    assert "MC_MM_SWITCH" not in nominal and "pre_setseed" not in nominal


def test_deck_without_title_or_threads_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", str(tmp_path))
    (tmp_path / "untitled.sp").write_text(".control\nset num_threads=1\n.endc\n.end\n")
    (tmp_path / "threads.sp").write_text("title\n.control\nquit\n.endc\n.end\n")
    for name in ("untitled.sp", "threads.sp", "missing.sp"):
        with pytest.raises(blocks.BlockError):
            blocks.complete_deck(name, FakeCorner())


@pytest.mark.parametrize("body, finishes", [
    ("echo blocks_done\n", True),
    ("echo nothing\n", False),
    ("let x = y + 1\necho blocks_done\n", False),
])
def test_run_deck_fails_without_a_clean_finish(tmp_path, body, finishes):
    deck = "title\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n" + body + "quit\n.endc\n.end\n"
    if finishes:
        text, _ = blocks.run_deck(str(tmp_path / "run"), deck)
        assert "blocks_done" in text
    else:
        with pytest.raises(blocks.BlockError):
            blocks.run_deck(str(tmp_path / "run"), deck)


def test_parameters_refuse_nan_repeats_and_bad_names():
    params = blocks.Params()
    params.set("vdd_v", 1.8)
    for name, value in (("vdd_v", 1.8), ("temp_c", float("nan")), ("Bad-name", 1.0)):
        with pytest.raises(blocks.BlockError):
            params.set(name, value)
    assert params.text() == "vdd_v = 1.8\n"


def test_missing_corner_fails_without_a_parameter_file(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["--out", str(tmp_path)]) == 1
    assert not (tmp_path / "params.txt").exists()
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_missing_parameter_fails_without_a_parameter_file(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def partial(corner, out, nominal, seeds):
        params = blocks.Params()
        for name in blocks.required_names(nominal)[1:]:
            params.set(name, 0.0)
        return params

    monkeypatch.setattr(blocks, "collect", partial)
    out = tmp_path / "out"
    assert blocks.main(["--out", str(out), "--nominal"]) == 1
    assert not (out / "params.txt").exists()

    def complete(corner, out, nominal, seeds):
        params = blocks.Params()
        for name in blocks.required_names(nominal):
            params.set(name, 0.0)
        return params

    monkeypatch.setattr(blocks, "collect", complete)
    assert blocks.main(["--out", str(out), "--nominal"]) == 0
    assert "vdd_v = 0" in (out / "params.txt").read_text()
