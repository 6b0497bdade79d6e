import numpy as np
import pytest

from ratchet import rings_post
from ratchet.measure import MeasureError

PERIOD = 1 / 4.096e6
VDD = 1.8


def sweep_edges(cycles_per_clock, clocks, phase=0.3):
    """cco2 rising edges for a constant number of cycles a clock, starting at phase of a cycle."""
    step = PERIOD / cycles_per_clock
    return np.arange(phase * step, clocks * PERIOD, step)


def true_codes(boundaries, edges):
    return np.clip(np.diff(np.searchsorted(edges, boundaries, side="right")), 2, 6)


def test_exact_counts_have_no_errors():
    boundaries = np.arange(11) * PERIOD
    edges = sweep_edges(4.37, 11)
    codes = true_codes(boundaries, edges)
    assert set(codes) == {4, 5}
    assert rings_post.code_errors(boundaries, edges, codes) == 0


def test_one_wrong_code_counts_once():
    boundaries = np.arange(11) * PERIOD
    edges = sweep_edges(3.5, 11)
    codes = true_codes(boundaries, edges)
    codes[4] += 1
    assert rings_post.code_errors(boundaries, edges, codes) == 1


def test_edge_near_a_boundary_may_go_either_way():
    boundaries = np.arange(6) * PERIOD
    edges = np.sort(np.concatenate((sweep_edges(3.0, 6, phase=0.5), [3 * PERIOD - 0.5e-9])))
    codes = true_codes(boundaries, edges)
    moved = codes.copy()
    moved[2] -= 1
    moved[3] += 1
    assert rings_post.code_errors(boundaries, edges, codes) == 0
    assert rings_post.code_errors(boundaries, edges, moved) == 0
    # the same move at a boundary with no edge nearby is two errors
    far = codes.copy()
    far[0] -= 1
    far[1] += 1
    assert rings_post.code_errors(boundaries, edges, far) == 2


def test_clamp_applies_to_the_count():
    boundaries = np.arange(5) * PERIOD
    edges = sweep_edges(7.2, 5)
    assert rings_post.code_errors(boundaries, edges, [6, 6, 6, 6]) == 0
    assert rings_post.code_errors(boundaries, edges, [7, 7, 7, 7]) == 4


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        rings_post.code_errors(np.arange(5) * PERIOD, sweep_edges(4, 5), [4, 4, 4, 4, 4])


def write_run(folder, codes_per_clock, swap_bits=False, analysis=30.0, repeat_row=False):
    """A waveform file like the bench writes: reset for two clocks, then the given cycles a clock."""
    clocks = len(codes_per_clock) + 4
    time = np.arange(0, clocks * PERIOD, PERIOD / 200)
    clock = VDD * (np.mod(time, PERIOD) < PERIOD / 2)
    release = 2 * PERIOD + 10e-9
    reset = VDD * (time > release)
    counts = list(codes_per_clock)
    # edges clock by clock, evenly spread, after reset
    edges = []
    for index, count in enumerate(counts):
        start = (index + 3) * PERIOD
        edges += list(start + (np.arange(count) + 0.5) * PERIOD / count)
    edges = np.array(edges)
    cco2 = np.zeros_like(time)
    for edge in edges:
        cco2[(time >= edge) & (time < edge + PERIOD / 20)] = VDD
    code = np.full(time.size, 4)
    for index, count in enumerate(counts):
        # the code for clock index appears half a clock after its closing edge
        valid = (time >= (index + 4.5) * PERIOD) & (time < (index + 5.5) * PERIOD)
        code[valid] = count
    order = [2, 1, 0] if swap_bits else [0, 1, 2]
    bits = [VDD * ((code >> bit) & 1) for bit in order]
    coupling = VDD * (np.mod(time - PERIOD / 16, PERIOD) < PERIOD / 8)
    table = np.column_stack([time, clock, cco2, reset, np.zeros_like(time), coupling, np.zeros_like(time), *bits])
    if repeat_row:
        table = np.insert(table, 1000, table[1000], axis=0)
    header = "time v(clk) v(cco2) v(rst_n) v(overrange) v(cpl) v(cco1_clk) v(code0) v(code1) v(code2)"
    np.savetxt(folder / "rings_wave.txt", table, header=header, comments="")
    (folder / "run.log").write_text(f"Total analysis time (seconds) = {analysis}\n")
    return time[-1]


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n")}


def test_main_reports_known_figures(tmp_path, capsys):
    length = write_run(tmp_path, [2, 3, 4, 5, 6, 6, 5, 3, 2, 4], analysis=30.0)
    rings_post.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["code_errors"] == 0
    assert found["overrange_clocks"] == 0
    assert found["clocks_checked"] == 8
    assert found["cpl_duty"] == pytest.approx(0.125, abs=0.01)
    assert found["cco1_clk_edges"] == 0
    assert found["seconds_per_clock"] == pytest.approx(30.0 / (length * 4.096e6), rel=1e-3)


def test_main_takes_a_repeated_time_row(tmp_path, capsys):
    write_run(tmp_path, [2, 3, 4, 5, 6, 6, 5, 3, 2, 4], repeat_row=True)
    rings_post.main(tmp_path)
    assert figures(capsys.readouterr().out)["code_errors"] == 0


def test_main_catches_swapped_bits(tmp_path, capsys):
    write_run(tmp_path, [2, 3, 4, 5, 6, 6, 5, 3, 2, 4], swap_bits=True)
    rings_post.main(tmp_path)
    assert figures(capsys.readouterr().out)["code_errors"] >= 4


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    write_run(tmp_path, [4] * 10)
    (tmp_path / "run.log").write_text("no timing here\n")
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    (tmp_path / "rings_wave.txt").write_text("time v(clk)\n0 0 0\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
