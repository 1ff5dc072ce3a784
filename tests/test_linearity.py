import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import linearity  # noqa: E402
from sndr import RecordError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HITS = 40


def ramp_codes(transitions=None, start=-2.0, stop=258.0):
    """Codes of a ramp from start to stop LSB, HITS samples per LSB, through a quantiser whose
    transition into code c sits at transitions.get(c, c) LSB."""
    transitions = transitions or {}
    edges = [transitions.get(code, float(code)) for code in range(1, 256)]
    codes = []
    for index in range(int((stop - start) * HITS)):
        level = start + (index + 0.5) / HITS
        codes.append(sum(1 for edge in edges if level >= edge))
    return codes


def test_ideal_ramp_reads_zero():
    figures = linearity.analyse(ramp_codes())
    assert figures["hits_per_code"] == pytest.approx(HITS)
    assert abs(figures["dnl_lsb"]) < 1e-9
    assert abs(figures["inl_lsb"]) < 1e-9
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_a_late_or_early_transition(shift):
    figures = linearity.analyse(ramp_codes({101: 101 + shift}))
    assert figures["dnl"][100] == pytest.approx(shift)
    assert figures["dnl"][101] == pytest.approx(-shift)
    assert figures["inl"][101] == pytest.approx(shift)
    assert figures["inl"][100] == pytest.approx(0.0)
    assert figures["inl"][102] == pytest.approx(0.0)
    assert abs(figures["dnl_lsb"]) == pytest.approx(0.5)
    assert figures["inl_lsb"] == pytest.approx(shift)


def test_a_missing_code():
    figures = linearity.analyse(ramp_codes({60: 60.5, 61: 60.5}))
    assert figures["dnl"][60] == pytest.approx(-1.0)
    assert figures["missing_codes"] == 1


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (0.6, -0.3)])
def test_worst_keeps_its_sign_in_either_order(first, second):
    figures = linearity.analyse(ramp_codes({50: 50 + first, 200: 200 + second}))
    expected = first if abs(first) > abs(second) else second
    assert figures["inl_lsb"] == pytest.approx(expected)


def test_gain_error_is_not_inl():
    # a converter 1 % wide everywhere is linear, and the end points absorb the gain
    figures = linearity.analyse(ramp_codes({code: 1.01 * code for code in range(1, 256)}, stop=261.0))
    assert abs(figures["inl_lsb"]) < 0.05
    assert abs(figures["dnl_lsb"]) < 0.05


def test_bow_reads_at_mid_span():
    bow = {code: code + 2.0 * math.sin(math.pi * code / 256) for code in range(1, 256)}
    figures = linearity.analyse(ramp_codes(bow))
    assert figures["inl_lsb"] == pytest.approx(2.0, abs=0.05)


def test_ramp_must_reach_both_ends():
    with pytest.raises(RecordError, match="both ends"):
        linearity.analyse(ramp_codes(stop=250.0))
    with pytest.raises(RecordError, match="both ends"):
        linearity.analyse(ramp_codes(start=3.0))


def test_too_few_hits():
    with pytest.raises(RecordError, match="hits per code"):
        linearity.analyse(ramp_codes()[::10])


@pytest.mark.parametrize("name", ["sndr_empty.txt", "sndr_garbled.txt", "sndr_out_of_range.txt", "sndr_missing.txt"])
def test_bad_records_fail(name):
    assert linearity.main([os.path.join(CASES, name), "--points", "4"]) == 1
