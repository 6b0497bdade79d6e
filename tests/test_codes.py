import numpy as np
import pytest

from ratchet.measure import MeasureError

from ratchet import codes, measure

PERIOD = 1 / 4.096e6
VDD = 1.8


def write_case(folder, codes_per_level=(3, 4, 5), clocks=130, duty=0.3, swap_bits=False):
    levels = (0.0, -0.25, 0.25)
    codes = {0.0: codes_per_level[1], -0.25: codes_per_level[0], 0.25: codes_per_level[2]}
    total = clocks * len(levels)
    time = np.arange(0, total * PERIOD, 1e-9)
    cycles = time / PERIOD
    clock = VDD * (cycles % 1 < 0.5)
    block = np.minimum(np.floor(cycles / clocks).astype(int), 2)
    # codes change on the falling edge, half a period after the input
    code_block = np.clip(np.floor((cycles - 0.5) / clocks).astype(int), 0, 2)
    code = np.array([codes[value] for value in levels])[code_block]
    bits = [(code >> bit) & 1 for bit in range(3)]
    if swap_bits:
        bits = bits[::-1]
    vin = np.array(levels)[block]
    cpl = VDD * (cycles % 1 < duty)
    table = np.column_stack([time, clock, *(VDD * bit for bit in bits), np.zeros_like(time), cpl, 0.45 + vin / 2, 0.45 - vin / 2])
    names = "time v(clk) v(code0) v(code1) v(code2) v(overrange) v(xcore.cpl) v(inp) v(inn)"
    np.savetxt(folder / "loop_wave.txt", table, header=names, comments=" ", fmt="%.9g")
    return time[-1] - time[0]


LEVELS = (-0.25, 0.0, 0.25)


def summary(folder):
    names = ["time", "v(clk)", "v(xcore.cpl)", "v(inp)", "v(inn)", "v(overrange)", *codes.BITS]
    return codes.summarize(measure.read_columns(folder / "loop_wave.txt", names), LEVELS)


def test_known_transfer(tmp_path):
    write_case(tmp_path)
    found = summary(tmp_path)
    assert [found[level]["code"] for level in LEVELS] == pytest.approx([3, 4, 5])
    assert measure.dc_transfer_figures(LEVELS, [found[level]["code"] for level in LEVELS])["gain_error_pct"] == pytest.approx(25)
    assert found[0.0]["duty_min"] == pytest.approx(0.3, abs=0.01)
    assert found[0.25]["duty_max"] == pytest.approx(0.3, abs=0.01)
    assert found[-0.25]["overrange"] == 0


def test_inverted_and_swapped_bits(tmp_path):
    write_case(tmp_path, codes_per_level=(5, 4, 3))
    assert [summary(tmp_path)[level]["code"] for level in LEVELS] == pytest.approx([5, 4, 3])
    write_case(tmp_path, swap_bits=True)
    found = summary(tmp_path)
    assert found[-0.25]["code"] == pytest.approx(6) and found[0.25]["code"] == pytest.approx(5)


def test_window_must_follow_the_bypass_release(tmp_path):
    write_case(tmp_path)
    names = ["time", "v(clk)", "v(xcore.cpl)", "v(inp)", "v(inn)", "v(overrange)", *codes.BITS]
    columns = measure.read_columns(tmp_path / "loop_wave.txt", names)
    # the first level's 96 codes are taken at the rising edges from 35 periods on
    codes.summarize(columns, LEVELS, release=(35 - codes.SETTLE) * PERIOD - 5e-9)
    with pytest.raises(MeasureError, match="bypass"):
        codes.summarize(columns, LEVELS, release=(35 - codes.SETTLE) * PERIOD + 5e-9)


def test_short_record_fails(tmp_path):
    write_case(tmp_path, clocks=100)
    with pytest.raises(MeasureError, match="fewer than"):
        summary(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        summary(tmp_path)
    (tmp_path / "loop_wave.txt").write_text(" time v(clk)\n0 0\nnan garbage\n")
    with pytest.raises(MeasureError):
        summary(tmp_path)


def test_level_windows_take_the_last_codes():
    inputs = np.concatenate([np.zeros(150), np.full(120, -0.25), np.full(120, 0.25)])
    windows = codes.level_windows(inputs)
    assert windows[0.0] == (54, 150)
    assert windows[-0.25] == (174, 270)
    assert windows[0.25] == (294, 390)
