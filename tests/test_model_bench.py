import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
import model_sweeps  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_parameters_in_order_with_comments():
    params = model_bench.read_params(os.path.join(CASES, "model_params_good.txt"))
    assert params == [("vdd_v", "1.8"), ("temp_c", "-40"), ("hold_cap_ff", "2.1e3")]


@pytest.mark.parametrize("name, message", [("model_params_garbled.txt", "name = value"),
                                           ("model_params_twice.txt", "twice"),
                                           ("model_params_nan.txt", "nan"),
                                           ("model_params_unit.txt", "not a number"),
                                           ("sndr_empty.txt", "no parameters"),
                                           ("model_params_missing.txt", "no such file")])
def test_bad_parameter_files(name, message):
    with pytest.raises(BenchError, match=message):
        model_bench.read_params(os.path.join(CASES, name))


def test_bench_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["--params", os.path.join(CASES, "model_params_good.txt")]) == 2


def test_bench_fails_on_a_garbled_file(tmp_path):
    assert model_bench.main(["--params", os.path.join(CASES, "model_params_garbled.txt"), "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("results, worst", [
    ({"typical": {"sndr_dc_db": 47.2}, "slow_cold": {"sndr_dc_db": 46.4}, "fast_hot": None}, "slow_cold"),
    ({"typical": {"sndr_dc_db": 46.4}, "slow_cold": {"sndr_dc_db": 47.2}, "fast_hot": None}, "typical"),
])
def test_worst_corner_in_either_order(results, worst):
    assert model_sweeps.worst_corner(results, "sndr_dc_db") == worst


def test_worst_corner_needs_a_run():
    with pytest.raises(BenchError):
        model_sweeps.worst_corner({"typical": None}, "sndr_dc_db")


def test_share_meeting_counts_the_limit_itself():
    assert model_sweeps.share_meeting([45.9, 46.0, 47.0, 44.0], 46.0) == pytest.approx(0.5)
    with pytest.raises(BenchError):
        model_sweeps.share_meeting([], 46.0)


def test_runs_from_arguments():
    assert model_sweeps.parse_runs(["typical=a.txt", "fast_hot=b.txt"]) == [("typical", "a.txt"), ("fast_hot", "b.txt")]
    for bad in (["typical"], ["=a.txt"], ["typical=a.txt", "typical=b.txt"]):
        with pytest.raises(BenchError):
            model_sweeps.parse_runs(bad)


def test_limit_is_the_specification_row():
    assert model_sweeps.sndr_limit() == 46


def test_sweep_records_a_corner_without_parameters(tmp_path):
    results = tmp_path / "spectrum.txt"
    status = model_sweeps.main(["spectrum", "--run", f"typical={tmp_path / 'absent.txt'}", "--results", str(results),
                                "--work", str(tmp_path / "work")])
    assert status == 1
    text = results.read_text()
    assert "typical: failed:" in text
    assert "1 of 1 corners failed" in text
