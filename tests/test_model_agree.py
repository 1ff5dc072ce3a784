import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)
import basq_measure as measure  # noqa: E402
import model_agree as agree  # noqa: E402
import refgen_stimulus  # noqa: E402
from test_measure import synthetic_run, write_run  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROOT = os.path.join(HERE, "..")
VDD = 1.8
LSB = 0.5 / 256
CODES = agree.CODES

# model_agree_levels.txt is ideal but for these thresholds, in LSB: (frame, cycle, comparator)
MODEL_OFFSETS = {(3, 2, "th2"): 0.25, (1, 4, "th1"): -0.15}


def case(name):
    return os.path.join(CASES, name)


def transistor_file(tmp_path, offsets=None, codes=CODES):
    path = tmp_path / "levels.txt"
    write_run(path, synthetic_run(codes, offsets))
    return str(path)


def offsets_at(frame, cycle, value):
    """Synthetic offsets: value LSB on all three thresholds of one cycle (counted from 1)."""
    table = [[0.0] * 4 for _ in CODES]
    table[frame][cycle - 1] = value
    return table


def printed_figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


# Known answers

def test_model_errors_of_the_case_file():
    levels = agree.read_model_levels(case("model_agree_levels.txt"), len(CODES))
    errors = agree.model_errors(levels, CODES, 1.35, 0.85)
    for frame in range(len(CODES)):
        for cycle in range(1, 5):
            for index, name in enumerate(agree.NAMES):
                expected = MODEL_OFFSETS.get((frame, cycle, name), 0.0)
                assert errors[frame][cycle - 1][index] == pytest.approx(expected, abs=1e-4)


def test_ideal_model_levels_read_zero():
    levels = [[list(measure.ideal_levels(1.35, 0.85, measure.quadrants(code)[:cycle])) for cycle in range(4)]
              for code in CODES]
    errors = agree.model_errors(levels, CODES, 1.35, 0.85)
    assert max(abs(value) for frame in errors for cycle in frame for value in cycle) < 1e-9


def test_agreement_of_an_ideal_transistor_run(tmp_path):
    text = agree.agreement(transistor_file(tmp_path), case("model_agree_levels.txt"),
                           case("model_agree_params.txt"), VDD, CODES)
    assert printed_figure(text, "delta_lsb") == pytest.approx(0.25, abs=0.005)
    assert printed_figure(text, "model_thresh_err_lsb") == pytest.approx(0.25, abs=0.005)
    assert printed_figure(text, "transistor_thresh_err_lsb") < 0.005


def test_equal_errors_agree(tmp_path):
    # transistors with +0.25 LSB on every threshold of frame 3, cycle 2: only th1 and mid differ
    text = agree.agreement(transistor_file(tmp_path, offsets_at(3, 2, 0.25)), case("model_agree_levels.txt"),
                           case("model_agree_params.txt"), VDD, CODES)
    assert printed_figure(text, "delta_lsb") == pytest.approx(0.25, abs=0.005)
    rows = [line.split() for line in text.splitlines() if line.startswith("#") and line.split()[1:2] == ["3"]]
    th2 = [row for row in rows if row[3] == "2" and row[4] == "th2"]
    assert len(th2) == 1 and abs(float(th2[0][7])) < 0.005


def test_sign_of_the_difference_counts(tmp_path):
    # -0.25 LSB on the transistors against +0.25 LSB on the model
    text = agree.agreement(transistor_file(tmp_path, offsets_at(3, 2, -0.25)), case("model_agree_levels.txt"),
                           case("model_agree_params.txt"), VDD, CODES)
    assert printed_figure(text, "delta_lsb") == pytest.approx(0.5, abs=0.005)
    assert printed_figure(text, "transistor_thresh_err_lsb") == pytest.approx(0.25, abs=0.005)


def test_command_prints_the_figures(tmp_path, capsys):
    levels = transistor_file(tmp_path, offsets_at(0, 4, 0.4))
    assert agree.main(["--compare", levels, case("model_agree_levels.txt"), case("model_agree_params.txt"),
                       "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert printed_figure(printed, "delta_lsb") == pytest.approx(0.4, abs=0.005)
    assert printed_figure(printed, "transistor_thresh_err_lsb") == pytest.approx(0.4, abs=0.005)


# The largest difference, in both orders

@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1), (0.3, -0.1), (-0.1, 0.3)])
def test_largest_difference_in_both_orders(first, second):
    zero = [[0.0, 0.0, 0.0] for _ in range(4)]
    transistor = [[row[:] for row in zero], [row[:] for row in zero]]
    model = [[row[:] for row in zero], [row[:] for row in zero]]
    model[0][1][2] = first
    model[1][3][0] = second
    delta, rows = agree.compare(transistor, model)
    assert delta == pytest.approx(max(abs(first), abs(second)))
    assert len(rows) == 2 * 4 * 3


def test_worst_figures_in_both_orders():
    rows = [(0, 1, "th1", 0.2, -0.1, -0.3), (1, 2, "mid", -0.35, 0.05, 0.4)]
    for order in (rows, rows[::-1]):
        text = agree.report(CODES, order)
        assert printed_figure(text, "delta_lsb") == pytest.approx(0.4)
        assert printed_figure(text, "transistor_thresh_err_lsb") == pytest.approx(0.35)
        assert printed_figure(text, "model_thresh_err_lsb") == pytest.approx(0.1)


# Missing, garbled and misaligned inputs

@pytest.mark.parametrize("name", ["model_agree_levels_missing_strobe.txt", "model_agree_levels_out_of_order.txt",
                                  "model_agree_levels_garbled.txt", "model_agree_levels_header.txt",
                                  "model_agree_levels_short_line.txt", "model_agree_levels_nan.txt",
                                  "no_such_file.txt", "measure_empty.txt"])
def test_bad_model_levels_fail(name):
    with pytest.raises(agree.AgreeError):
        agree.read_model_levels(case(name), len(CODES))


def test_model_run_with_other_frame_count_fails():
    with pytest.raises(agree.AgreeError):
        agree.read_model_levels(case("model_agree_levels.txt"), len(CODES) + 1)
    with pytest.raises(agree.AgreeError):
        agree.read_model_levels(case("model_agree_levels.txt"), len(CODES) - 1)


@pytest.mark.parametrize("name", ["model_agree_params_garbled.txt", "model_agree_params_no_vrefp.txt", "no_such_file.txt"])
def test_bad_params_fail(tmp_path, name):
    with pytest.raises(agree.AgreeError):
        agree.agreement(transistor_file(tmp_path), case("model_agree_levels.txt"), case(name), VDD, CODES)


def test_transistor_codes_out_of_order_fail(tmp_path):
    codes = [62, 27, 108, 177, 193, 198]
    with pytest.raises(agree.AgreeError):
        agree.transistor_errors(transistor_file(tmp_path, codes=codes), VDD, CODES)


def test_short_transistor_run_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.transistor_errors(transistor_file(tmp_path, codes=CODES[:5]), VDD, CODES)


def test_garbled_transistor_run_fails():
    with pytest.raises(measure.MeasureError):
        agree.transistor_errors(case("measure_garbled.txt"), VDD, CODES)


def test_unequal_frame_counts_fail():
    frame = [[0.0, 0.0, 0.0] for _ in range(4)]
    with pytest.raises(agree.AgreeError):
        agree.compare([frame, frame], [frame])
    with pytest.raises(agree.AgreeError):
        agree.compare([frame], [frame[:3]])


def test_command_fails_without_figures(tmp_path, capsys):
    levels = transistor_file(tmp_path)
    assert agree.main(["--compare", levels, case("model_agree_levels_missing_strobe.txt"),
                       case("model_agree_params.txt"), "--vdd", str(VDD)]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agree.main([]) != 0
    assert "delta_lsb" not in capsys.readouterr().out


# Transistor deck

def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt basq_refpair A B\n.ends basq_refpair\n.subckt basq_buf IN OUT\n.ends basq_buf\n")
    return str(header), str(netlist)


def test_deck_includes_the_corner_and_drops_the_schematic_pair(tmp_path):
    header, netlist = fake_corner(tmp_path)
    work = tmp_path / "run"
    work.mkdir()
    deck = agree.write_deck(ROOT, str(work), header, netlist, CODES)
    text = open(deck).read()
    assert f".include {header}" in text and f".include {netlist}" in text
    assert "$ROOT" not in text
    assert "refgen_mc_stimulus" not in text
    assert "set num_threads=1" in text

    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    for path in included:
        assert os.path.isfile(path)
    every = "".join(open(path).read() for path in included if path not in (header, netlist))
    assert "$ROOT" not in every
    assert "spice/basq_refpair.spice" not in every
    assert "spice/basq_dac.spice" in every
    assert os.path.join(os.path.abspath(ROOT), "build/cosim/basq_ctrl_cosim.so") in every


def test_deck_plays_the_model_agree_codes(tmp_path):
    header, netlist = fake_corner(tmp_path)
    work = tmp_path / "run"
    work.mkdir()
    agree.write_deck(ROOT, str(work), header, netlist, CODES)
    assert (work / "stimulus.spice").read_text() == refgen_stimulus.stimulus(CODES, "model_agree")
    assert "codes 27 62 108 177 193 198" in (work / "stimulus.spice").read_text()


def test_deck_runs_at_the_tight_tolerance_from_the_operating_point(tmp_path):
    header, netlist = fake_corner(tmp_path)
    work = tmp_path / "run"
    work.mkdir()
    lines = open(agree.write_deck(ROOT, str(work), header, netlist, CODES)).read().splitlines()
    assert ".option reltol=1e-05" in lines
    transients = [line for line in lines if line.split()[:1] == ["tran"]]
    assert len(transients) == 1 and "uic" not in transients[0].split()


@pytest.mark.parametrize("bench, message", [
    ("* test\n.option reltol=1e-3\n.control\nset num_threads=1\ntran 1n 1u\n.endc\n", "reltol"),
    ("* test\n.control\nset num_threads=1\n.endc\n", "transient"),
    ("* test\n.control\ntran 1n 1u uic\n.endc\n", "num_threads"),
])
def test_deck_from_an_unexpected_bench_fails(tmp_path, monkeypatch, bench, message):
    header, netlist = fake_corner(tmp_path)
    path = tmp_path / "bench.sp"
    path.write_text(bench)
    monkeypatch.setattr(agree, "BENCH", str(path))
    with pytest.raises(agree.AgreeError, match=message):
        agree.write_deck(ROOT, str(tmp_path), header, netlist, CODES)


def test_deck_without_a_netlist_fails(tmp_path):
    header, _ = fake_corner(tmp_path)
    with pytest.raises(agree.AgreeError):
        agree.write_deck(ROOT, str(tmp_path), header, str(tmp_path / "no_such_netlist.spice"), CODES)


def test_refgen_mc_stimulus_is_unchanged():
    with open(os.path.join(ROOT, "benches", "refgen_mc_stimulus.spice")) as handle:
        assert refgen_stimulus.stimulus(refgen_stimulus.CODES) == handle.read()


def test_ngspice_error_lines_are_found(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: fine\nError: unknown subckt basq_dac\n")
    assert agree.simulation_errors(str(log)) == ["Error: unknown subckt basq_dac"]
    log.write_text("Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 20411\n")
    assert agree.simulation_errors(str(log)) == []


# Model run

def test_model_run_gives_one_line_per_strobe(tmp_path):
    levels = agree.run_model(ROOT, str(tmp_path), case("model_params_typical.txt"), CODES)
    frames = agree.read_model_levels(levels, len(CODES))
    errors = agree.model_errors(frames, CODES, 1.35, 0.85)
    assert max(abs(value) for frame in errors for cycle in frame for value in cycle) < 1.0


def test_model_run_without_params_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.run_model(ROOT, str(tmp_path), str(tmp_path / "no_such_params.txt"), CODES)


def test_model_run_with_garbled_params_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.run_model(ROOT, str(tmp_path), case("model_agree_params_garbled.txt"), CODES)
