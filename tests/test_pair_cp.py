import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pair_cp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(name, capsys):
    code = pair_cp.main([os.path.join(CASES, name)])
    return code, capsys.readouterr().out


def test_values_with_and_without_suffix():
    assert pair_cp.value("1.5f") == pytest.approx(1.5e-15)
    assert pair_cp.value("2e-15") == pytest.approx(2e-15)
    assert pair_cp.value("0.3p") == pytest.approx(0.3e-12)
    assert pair_cp.value("0.3fF") == pytest.approx(0.3e-15)


def test_known_netlist_gives_its_differences(capsys):
    # la 2.75 fF, lb 1.75 fF: +0.5 %; ra 1.2 fF, rb 0.6 fF: +0.3 %
    code, printed = run("pair_cp_extracted.spice", capsys)
    assert code == 0
    assert "la 2.750 fF, lb 1.750 fF, difference +0.5000 %" in printed
    assert "ra 1.200 fF, rb 0.600 fF, difference +0.3000 %" in printed
    assert "cp_diff_pct = 0.5000" in printed


def test_worst_block_in_both_orders():
    for la, ra in ((3.0, 1.0), (1.0, 3.0)):
        total = {"la": la, "lb": 1.0, "ra": ra, "rb": 1.0}
        worst = max(abs(block[4]) for block in pair_cp.differences(total))
        assert worst == pytest.approx(1.0)


def test_sign_follows_the_larger_node():
    (_, _, _, _, percent), _ = pair_cp.differences({"la": 1.0, "lb": 3.0, "ra": 1.0, "rb": 1.0})
    assert percent == pytest.approx(-1.0)


def test_other_subcircuits_are_not_counted():
    text = open(os.path.join(CASES, "pair_cp_extracted.spice")).read()
    total = pair_cp.node_capacitance(pair_cp.subcircuit(text, "basq_refpair"))
    assert total["la"] == pytest.approx(2.75)


@pytest.mark.parametrize("name", ["pair_cp_no_rb.spice", "pair_cp_garbled.spice", "no_such_file.spice",
                                  "measure_empty.txt"])
def test_missing_or_garbled_netlist_fails(name, capsys):
    code, printed = run(name, capsys)
    assert code == 1
    assert "=" not in printed
