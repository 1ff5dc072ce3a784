import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pair_level  # noqa: E402
from basq_measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
LSB = 0.5 / 256
FRAME = 1.25e-6
LEVELS = [(1.35, 0.85), (1.35, 1.10), (1.10, 0.85)]


def synthetic_run(errors=None, step=1e-9):
    """Pair levels at their ideal values, with errors[(frame, share, output)] LSB added.

    In each 1.25 us frame LEFT shares from 469 to 625 ns and RIGHT from 906 to 1062 ns;
    after RIGHT's share the outputs of RIGHT move to their quarter level.
    """
    errors = errors or {}
    data = {key: [] for key in ["time", "vt", "vb", "share_l", "share_r", *pair_level.OUTPUTS]}
    for index in range(int(len(LEVELS) * FRAME / step)):
        now = index * step
        frame = int(now / FRAME)
        into = now - frame * FRAME
        top, bottom = LEVELS[frame]
        share = "share_r" if into >= 906e-9 else "share_l"
        ideal = pair_level.ideal_outputs(share, top, bottom)
        data["time"].append(now)
        data["vt"].append(top)
        data["vb"].append(bottom)
        data["share_l"].append(VDD if 469e-9 <= into < 625e-9 else 0.0)
        data["share_r"].append(VDD if 906e-9 <= into < 1062e-9 else 0.0)
        for name, level in zip(pair_level.OUTPUTS, ideal):
            data[name].append(level + errors.get((frame, share, name), 0.0) * LSB)
    return data


def write_run(path, data):
    names = ["vt", "vb", "share_l", "share_r", *pair_level.OUTPUTS]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, now in enumerate(data["time"]):
            handle.write(" ".join([f"{now:.12e}"] + [f"{data[key][index]:.9e}" for key in names]) + "\n")


def test_ideal_levels_of_each_share():
    assert pair_level.ideal_outputs("share_l", 1.35, 0.85) == pytest.approx((1.1, 1.1, 1.35, 0.85))
    assert pair_level.ideal_outputs("share_r", 1.35, 0.85) == pytest.approx((1.1, 1.1, 0.975, 0.975))


def test_clean_run_reads_zero():
    reads = pair_level.analyse(synthetic_run(), VDD, len(LEVELS))
    assert len(reads) == 2 * len(LEVELS) * 4
    assert all(abs(read[3]) < 0.01 for read in reads)


def test_error_is_read_with_size_sign_and_output():
    reads = pair_level.analyse(synthetic_run({(1, "share_r", "out_rb"): -0.3}), VDD, len(LEVELS))
    wrong = [read for read in reads if abs(read[3]) > 0.01]
    assert len(wrong) == 1
    assert wrong[0][1:3] == ("share_r", "out_rb")
    assert wrong[0][3] == pytest.approx(-0.3, abs=0.01)


def test_worst_is_found_in_both_orders(tmp_path, capsys):
    for first, second in ((0.2, -0.45), (-0.45, 0.2)):
        path = tmp_path / "levels.txt"
        write_run(path, synthetic_run({(0, "share_l", "out_la"): first, (2, "share_l", "out_ra"): second}))
        assert pair_level.main([str(path), "--vdd", str(VDD), "--frames", str(len(LEVELS))]) == 0
        assert "level_err_lsb = 0.45" in capsys.readouterr().out


def test_read_is_taken_before_the_share_opens():
    # a level that jumps by 5 LSB only once the share control has fallen is not read
    data = synthetic_run()
    for index, now in enumerate(data["time"]):
        if (now % FRAME) >= 625e-9 and (now % FRAME) < 700e-9:
            data["out_la"][index] += 5 * LSB
    reads = pair_level.analyse(data, VDD, len(LEVELS))
    assert all(abs(read[3]) < 0.01 for read in reads)


def test_missing_share_fails():
    data = synthetic_run()
    data["share_r"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError):
        pair_level.analyse(data, VDD, len(LEVELS))


def test_wrong_frame_count_fails(tmp_path, capsys):
    path = tmp_path / "levels.txt"
    write_run(path, synthetic_run())
    assert pair_level.main([str(path), "--vdd", str(VDD), "--frames", "5"]) == 1
    assert "level_err_lsb" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["measure_garbled.txt", "measure_empty.txt", "no_such_file.txt"])
def test_garbled_or_missing_file_fails(name, capsys):
    assert pair_level.main([os.path.join(CASES, name), "--vdd", "1.8", "--frames", "5"]) == 1
    assert "=" not in capsys.readouterr().out
