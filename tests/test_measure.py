import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import basq_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
VREFP, VREFN = 1.35, 0.85
LSB = (VREFP - VREFN) / 256


def synthetic_run(codes, offsets=None, kickback=0.0, step=1e-9, vs_errors=None):
    """A run with the given codes, each threshold off its ideal by offsets[frame][cycle] LSB.

    VS sits vs_errors[frame][cycle] LSB off VIN from the start of that cycle.

    A strobe rises 625 ns into each 2 us frame and every 437.5 ns after that; DVALID rises
    at the next frame's start. The levels jump by kickback LSB once the strobe is high.
    """
    frame_time, first_strobe, cycle_time, strobe_width = 2e-6, 625e-9, 437.5e-9, 31.25e-9
    count = int((len(codes) + 1) * frame_time / step) + 1
    data = {key: [] for key in ["time", "refp", "refn", "vin", "vs", "th1", "mid", "th2", "strobe", "dvalid"]}
    for bit in range(8):
        data[f"d{bit}"] = []

    for index in range(count):
        now = index * step
        frame = min(int(now / frame_time), len(codes) - 1)
        into = now - frame * frame_time
        code = codes[frame]
        vin = VREFN + (code + 0.5) * LSB
        cycle = min(max(int((into - first_strobe + 1.5 * cycle_time) / cycle_time), 1), 4)
        strobe_start = first_strobe + (cycle - 1) * cycle_time
        strobe_high = strobe_start <= into < strobe_start + strobe_width and now < len(codes) * frame_time
        decided = measure.quadrants(code)[: cycle - 1]
        offset = offsets[frame][cycle - 1] if offsets else 0.0
        levels = measure.ideal_levels(VREFP, VREFN, decided)
        # kickback follows the strobe edge by one step
        jump = kickback * LSB if strobe_high and into >= strobe_start + step else 0.0

        published = int(now / frame_time) - 1
        dvalid = 0 <= published < len(codes) and (now - (published + 1) * frame_time) < 31.25e-9
        out_code = codes[min(published, len(codes) - 1)] if published >= 0 else 0

        data["time"].append(now)
        data["refp"].append(VREFP)
        data["refn"].append(VREFN)
        data["vin"].append(vin)
        data["vs"].append(vin + (vs_errors[frame][cycle - 1] * LSB if vs_errors else 0.0))
        for name, level in zip(("th1", "mid", "th2"), levels):
            data[name].append(level + offset * LSB + jump)
        data["strobe"].append(VDD if strobe_high else 0.0)
        data["dvalid"].append(VDD if dvalid else 0.0)
        for bit in range(8):
            data[f"d{bit}"].append(VDD if (out_code >> bit) & 1 else 0.0)
    return data


def write_run(path, data):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + measure.COLUMNS) + "\n")
        for index, now in enumerate(data["time"]):
            handle.write(" ".join([f"{now:.12e}"] + [f"{data[key][index]:.9e}" for key in measure.COLUMNS]) + "\n")


# Known answers

def test_ideal_levels_of_the_first_cycle():
    assert measure.ideal_levels(VREFP, VREFN, []) == pytest.approx((1.225, 1.1, 0.975))


def test_ideal_levels_follow_the_decided_quadrant():
    # quadrant 1 of 0.85..1.35 is 0.975..1.1
    assert measure.ideal_levels(VREFP, VREFN, [1]) == pytest.approx((1.06875, 1.0375, 1.00625))


def test_quadrants_are_most_significant_first():
    assert measure.quadrants(198) == [3, 0, 1, 2]
    assert measure.quadrants(27) == [0, 1, 2, 3]


def test_ideal_code_of_code_centres_and_clipping():
    assert measure.ideal_code(VREFN + 27.5 * LSB, VREFP, VREFN) == 27
    assert measure.ideal_code(VREFN - 0.1, VREFP, VREFN) == 0
    assert measure.ideal_code(VREFP + 0.1, VREFP, VREFN) == 255


def test_clean_run_reads_zero_error_and_right_codes():
    frames = measure.analyse(synthetic_run([198, 27]), VDD)
    assert [frame["code"] for frame in frames] == [198, 27]
    assert [frame["ideal_code"] for frame in frames] == [198, 27]
    assert all(abs(frame["thresh_err_lsb"]) < 0.01 for frame in frames)


def test_threshold_offset_is_read_with_size_and_sign():
    offsets = [[0.0, 0.0, 0.25, 0.0], [0.0, -0.4, 0.0, 0.0]]
    frames = measure.analyse(synthetic_run([177, 108], offsets), VDD)
    assert frames[0]["thresh_err_lsb"] == pytest.approx(0.25, abs=0.01)
    assert frames[1]["thresh_err_lsb"] == pytest.approx(-0.4, abs=0.01)


def test_vs_error_is_read_with_size_and_sign():
    vs_errors = [[-0.1, -0.2, -0.3, -0.25], [0.05, 0.0, 0.15, 0.1]]
    frames = measure.analyse(synthetic_run([27, 198], vs_errors=vs_errors), VDD)
    assert frames[0]["vs_err_lsb"] == pytest.approx(-0.3, abs=0.01)
    assert frames[1]["vs_err_lsb"] == pytest.approx(0.15, abs=0.01)
    assert all(abs(frame["thresh_err_lsb"]) < 0.01 for frame in frames)


def test_worst_vs_error_is_found_in_both_orders(tmp_path, capsys):
    for vs_errors in ([[0.1] * 4, [-0.35] * 4], [[-0.35] * 4, [0.1] * 4]):
        path = tmp_path / "levels.txt"
        write_run(path, synthetic_run([62, 193], vs_errors=vs_errors))
        assert measure.main([str(path), "--vdd", str(VDD)]) == 0
        assert "vs_err_lsb = 0.35" in capsys.readouterr().out


def test_kickback_after_the_strobe_edge_is_not_read():
    frames = measure.analyse(synthetic_run([62], kickback=5.0), VDD)
    assert abs(frames[0]["thresh_err_lsb"]) < 0.01


def test_worst_keeps_the_larger_magnitude_in_both_orders():
    assert measure.worst([0.3, -0.4]) == -0.4
    assert measure.worst([-0.4, 0.3]) == -0.4
    assert measure.worst([0.5, -0.2]) == 0.5
    assert measure.worst([-0.2, 0.5]) == 0.5


def test_worst_frame_is_found_in_both_orders(tmp_path, capsys):
    for offsets in ([[0.3] * 4, [-0.45] * 4], [[-0.45] * 4, [0.3] * 4]):
        path = tmp_path / "levels.txt"
        write_run(path, synthetic_run([193, 65], offsets))
        assert measure.main([str(path), "--vdd", str(VDD)]) == 0
        printed = capsys.readouterr().out
        assert "thresh_err_lsb = 0.45" in printed


def test_code_error_is_counted_in_lsb(tmp_path, capsys):
    data = synthetic_run([190])
    # a converter that reads 188 for an input at the centre of 190
    for bit in range(8):
        data[f"d{bit}"] = [VDD if (188 >> bit) & 1 else 0.0 for _ in data["time"]]
    path = tmp_path / "levels.txt"
    write_run(path, data)
    assert measure.main([str(path), "--vdd", str(VDD)]) == 0
    assert "code_err_lsb = 2" in capsys.readouterr().out


def test_crossings_are_rising_or_falling():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, values, 0.5, rising=False) == pytest.approx([1.5])


# Missing and garbled inputs

def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_run(os.path.join(CASES, "no_such_file.txt"))


@pytest.mark.parametrize("name", ["measure_missing_column.txt", "measure_garbled.txt",
                                  "measure_nan.txt", "measure_empty.txt", "measure_time_backwards.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.load_run(os.path.join(CASES, name))


def test_run_without_strobes_fails():
    data = synthetic_run([2])
    data["strobe"] = [0.0] * len(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.analyse(data, VDD)


def test_frame_with_missing_strobe_fails():
    data = synthetic_run([2, 253])
    # drop the strobes of the second frame's last cycle
    cut = [index for index, now in enumerate(data["time"]) if 2e-6 + 1.9e-6 <= now < 4e-6]
    for index in cut:
        data["strobe"][index] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.analyse(data, VDD)


def test_command_fails_without_figures_on_a_garbled_file(capsys):
    assert measure.main([os.path.join(CASES, "measure_garbled.txt"), "--vdd", "1.8"]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_fails_on_a_short_run(tmp_path, capsys):
    path = tmp_path / "levels.txt"
    write_run(path, synthetic_run([2, 27]))
    assert measure.main([str(path), "--vdd", "1.8", "--frames", "8"]) == 1
    assert "thresh_err_lsb" not in capsys.readouterr().out


def test_values_are_finite_in_a_clean_file(tmp_path):
    path = tmp_path / "levels.txt"
    write_run(path, synthetic_run([108]))
    data = measure.load_run(str(path))
    assert all(math.isfinite(value) for value in data["th1"])


# Wake-up figures

def wake_run(release=1e-6, first_valid=5.1e-6, codes=(120, 128, 128, 128, 128, 128), pulse_before=None):
    step = 10e-9
    data = {"time": [], "pd": [], "dvalid": [], **{f"d{bit}": [] for bit in range(8)}}
    valid_times = [first_valid + 2e-6 * index for index in range(len(codes))]
    for index in range(int((valid_times[-1] + 1e-6) / step)):
        now = index * step
        pd_high = now < release and not (pulse_before and now < pulse_before)
        published = [code for when, code in zip(valid_times, codes) if when <= now]
        data["time"].append(now)
        data["pd"].append(VDD if pd_high else 0.0)
        data["dvalid"].append(VDD if any(0 <= now - when < 30e-9 for when in valid_times) else 0.0)
        for bit in range(8):
            data[f"d{bit}"].append(VDD if published and (published[-1] >> bit) & 1 else 0.0)
    return data


def test_wake_time_runs_from_the_fall_of_pd():
    figures = measure.wake(wake_run(), VDD)
    assert figures["first_code_us"] == pytest.approx(4.1, abs=0.02)
    assert figures["first_code_err_lsb"] == 8


def test_wake_code_error_in_both_orders():
    assert measure.wake(wake_run(codes=(130, 128, 128, 128, 128, 128)), VDD)["first_code_err_lsb"] == 2
    assert measure.wake(wake_run(codes=(128, 130, 130, 130, 130, 130)), VDD)["first_code_err_lsb"] == 2


def test_wake_ignores_the_rise_of_pd():
    # PD rises at 0.4 us and falls at 1 us: only the fall counts
    data = wake_run(pulse_before=0.4e-6)
    assert measure.wake(data, VDD)["first_code_us"] == pytest.approx(4.1, abs=0.02)


def test_wake_without_a_release_fails():
    data = wake_run()
    data["pd"] = [VDD] * len(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake(data, VDD)


def test_sampling_instant_is_the_last_fall_before_the_strobe():
    data = {"time": [0.0, 1.0, 2.0, 3.0, 4.0, 5.0], "sample": [VDD, 0.0, VDD, 0.0, 0.0, VDD]}
    assert measure.sampling_instant(data, 4.0, VDD / 2) == pytest.approx(2.5)
    assert measure.sampling_instant({"time": [0.0, 1.0]}, 0.7, VDD / 2) == 0.7
