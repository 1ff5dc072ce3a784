import glob
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netcase  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_driver_output_folded_onto_its_input_is_found():
    assert netcase.collisions(read("netcase_driver_short.spice")) == [("level_bad", ["PD", "pd"])]


def test_names_apart_pass():
    assert netcase.collisions(read("netcase_clean.spice")) == []


def test_capacitor_value_is_no_node():
    # "10F" beside a net "10f" would be a false find if values were read as nodes
    assert netcase.collisions(".subckt a X x1\nC1 x1 0 10F\nC2 X 0 10f\n.ends a\n") == []


def test_unclosed_subcircuit_fails():
    with pytest.raises(netcase.NetcaseError):
        netcase.collisions(read("netcase_unclosed.spice"))


def test_missing_file_fails():
    assert netcase.main([os.path.join(CASES, "no_such_level.spice")]) == 2


def test_collision_gives_nonzero_exit():
    assert netcase.main([os.path.join(CASES, "netcase_driver_short.spice")]) == 1


def test_project_levels_have_no_folded_names():
    levels = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))
    assert levels, "no SPICE levels found"
    assert netcase.main(levels) == 0
