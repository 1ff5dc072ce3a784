import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# An ideal 8-bit quantiser of a sine half a LSB inside the span: 6.02 * 8 + 1.76 dB less 0.03 dB
IDEAL_DB = 20 * math.log10(2 ** 8 * math.sqrt(1.5) * 127.5 / 128)


def quantised_sine(cycles, points, amplitude=127.5, phase=0.3):
    place = numpy.arange(points) / points
    level = 128 + amplitude * numpy.sin(2 * math.pi * cycles * place + phase)
    return [int(code) for code in numpy.clip(numpy.floor(level), 0, 255)]


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return str(path)


@pytest.mark.parametrize("cycles, points", [(7, 1024), (509, 1024), (31, 16384)])
def test_ideal_quantiser(cycles, points):
    figures = sndr.analyse(quantised_sine(cycles, points), cycles)
    assert figures["sndr_db"] == pytest.approx(IDEAL_DB, abs=0.12)
    assert figures["signal_dbfs"] == pytest.approx(-0.034, abs=0.01)
    assert figures["enob"] == pytest.approx(8.0, abs=0.02)


def test_half_amplitude_reads_6_db_lower():
    figures = sndr.analyse(quantised_sine(7, 1024, amplitude=63.75), 7)
    assert figures["sndr_db"] == pytest.approx(IDEAL_DB - 6.02, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-6.06, abs=0.02)


def test_added_noise_lowers_the_figure():
    generator = numpy.random.default_rng(5)
    level = 128 + 127.5 * numpy.sin(2 * math.pi * 7 * numpy.arange(1024) / 1024 + 0.3)
    codes = numpy.clip(numpy.floor(level + generator.normal(0, 1.0, 1024)), 0, 255).astype(int)
    # quantisation 1/12 plus 1 LSB^2 of noise
    expected = IDEAL_DB - 10 * math.log10(13)
    assert sndr.analyse(list(codes), 7)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_doubled_codes_are_out_of_range(tmp_path):
    path = write_codes(tmp_path / "doubled.txt", [2 * code for code in quantised_sine(7, 1024)])
    with pytest.raises(sndr.RecordError, match="out of range"):
        sndr.read_codes(path, 1024)


@pytest.mark.parametrize("recorded, claimed", [(13, 11), (11, 13), (7, 509), (509, 7)])
def test_signal_in_another_bin(recorded, claimed):
    with pytest.raises(sndr.RecordError, match="largest bin"):
        sndr.analyse(quantised_sine(recorded, 1024), claimed)


@pytest.mark.parametrize("cycles", [0, 512, 600, 8])
def test_cycles_that_are_not_a_coherent_record(cycles):
    with pytest.raises(sndr.RecordError):
        sndr.analyse(quantised_sine(7, 1024), cycles)


def test_a_constant_record_fails():
    with pytest.raises(sndr.RecordError):
        sndr.analyse([100] * 1024, 7)


def test_file_round_trip(tmp_path, capsys):
    path = write_codes(tmp_path / "codes.txt", quantised_sine(7, 1024))
    assert sndr.main([path, "--points", "1024", "--cycles", "7", "--name", "sndr_dc"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sndr_dc_db"]) == pytest.approx(IDEAL_DB, abs=0.1)


def test_count_must_match(tmp_path):
    path = write_codes(tmp_path / "codes.txt", quantised_sine(7, 1024))
    with pytest.raises(sndr.RecordError, match="1024 codes, expected 2048"):
        sndr.read_codes(path, 2048)


@pytest.mark.parametrize("name", ["sndr_empty.txt", "sndr_garbled.txt", "sndr_out_of_range.txt",
                                  "sndr_negative.txt", "sndr_blank_line.txt", "sndr_short.txt",
                                  "sndr_missing.txt"])
def test_bad_records_fail(name):
    path = os.path.join(CASES, name)
    with pytest.raises(sndr.RecordError):
        sndr.read_codes(path, 4)
    assert sndr.main([path, "--points", "4", "--cycles", "1"]) == 1
