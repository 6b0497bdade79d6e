import os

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


def test_every_code_of_a_clock_must_agree():
    boundaries = np.arange(5) * PERIOD
    edges = sweep_edges(4.0, 5, phase=0.5)
    live = np.full(4, 4)
    port = np.array([4, rings_post.UNCHECKED, 5, 4])
    assert rings_post.code_errors(boundaries, edges, np.column_stack([live, port])) == 1
    port[2] = 4
    assert rings_post.code_errors(boundaries, edges, np.column_stack([live, port])) == 0


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        rings_post.code_errors(np.arange(5) * PERIOD, sweep_edges(4, 5), [4, 4, 4, 4, 4])


def write_run(folder, counts, swap_bits=False, analysis=30.0, repeat_row=False, rail_from=None, cpu=60.0):
    """A waveform file like the bench writes: reset for two clocks, then the given cycles a clock.

    From clock rail_from on, overrange is flagged and the code port holds 6 while the enables
    carry the live code.
    """
    clocks = len(counts) + 4
    time = np.arange(0, clocks * PERIOD, PERIOD / 400)
    clock = VDD * (np.mod(time, PERIOD) < PERIOD / 2)
    release = 2 * PERIOD + 10e-9
    reset = VDD * (time > release)
    edges = []
    for index, count in enumerate(counts):
        start = (index + 3) * PERIOD
        edges += list(start + (np.arange(count) + 0.3) * PERIOD / count)
    edges = np.array(edges)
    cco2 = np.zeros_like(time)
    for edge in edges:
        cco2[(time >= edge) & (time < edge + PERIOD / 20)] = VDD
    code = np.full(time.size, 4)
    live = np.full(time.size, 4)
    flag = np.zeros_like(time)
    for index, count in enumerate(counts):
        # the code for clock index appears half a clock after its closing edge
        valid = (time >= (index + 4.5) * PERIOD) & (time < (index + 5.5) * PERIOD)
        live[valid] = count
        flagged = rail_from is not None and index >= rail_from
        code[valid] = 6 if flagged else count
        flag[valid] = VDD if flagged else 0
    order = [2, 1, 0] if swap_bits else [0, 1, 2]
    bits = [VDD * ((code >> bit) & 1) for bit in order]
    enables = [VDD * (live - 2 > unit) for unit in range(4)]
    coupling = VDD * (np.mod(time - PERIOD / 16, PERIOD) < PERIOD / 8)
    cco1 = VDD * (np.mod(time, PERIOD / 4) < PERIOD / 8)
    table = np.column_stack(
        [time, clock, cco1, cco2, reset, flag, coupling, *bits, *enables]
    )
    if repeat_row:
        table = np.insert(table, 1000, table[1000], axis=0)
    header = (
        "time v(clk) v(cco1) v(cco2) v(rst_n) v(overrange) v(cpl)"
        " v(code0) v(code1) v(code2) v(en0) v(en1) v(en2) v(en3)"
    )
    np.savetxt(folder / "rings_wave.txt", table, header=header, comments="")
    (folder / "run.log").write_text(f"Total analysis time (seconds) = {analysis}\n")
    (folder / "rings_cpu.txt").write_text(f"cpu_seconds {cpu}\n")
    return time[-1]


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n")}


RAMP = [2, 3, 4, 5, 6, 6, 5, 3, 2, 4] * 4


def test_main_reports_known_figures(tmp_path, capsys):
    length = write_run(tmp_path, RAMP, analysis=30.0, cpu=60.0)
    rings_post.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["code_errors"] == 0
    assert found["overrange_clocks"] == 0
    assert found["clocks_checked"] == len(RAMP) - 2
    assert found["cco2_edges"] == sum(RAMP[2:])
    assert found["fewest_cycles"] == 2
    assert found["most_cycles"] == 6
    assert found["cpl_duty"] == pytest.approx(0.125, abs=0.01)
    assert found["seconds_per_clock"] == pytest.approx(30.0 / (length * 4.096e6), rel=1e-3)
    assert found["cpu_seconds"] == 60.0
    assert found["cpu_seconds_per_clock"] == pytest.approx(60.0 / (length * 4.096e6), rel=1e-3)


def trapezoid(time, period, edge, high=VDD):
    """A clock of the given period whose rising and falling edges each take edge seconds."""
    phase = np.mod(time, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (up - down)


def test_edge_times_of_a_known_clock():
    time = np.arange(0, 2e-6, 0.05e-9)
    durations, runts = rings_post.edge_times(time, trapezoid(time, 61e-9, 1.25e-9), 0.18, 1.62)
    assert runts == 0
    assert durations.size >= 60
    # 10 to 90% of a linear 1.25 ns edge is 1.0 ns, rising and falling alike
    assert durations.min() == pytest.approx(1.0e-9, rel=0.02)
    assert durations.max() == pytest.approx(1.0e-9, rel=0.02)
    slow, _ = rings_post.edge_times(time, trapezoid(time, 61e-9, 2.5e-9), 0.18, 1.62)
    assert slow.max() == pytest.approx(2.0e-9, rel=0.02)


def test_edge_times_count_both_sides_of_a_runt():
    time = np.arange(0, 400e-9, 0.05e-9)
    wave = trapezoid(time, 100e-9, 1e-9)
    # a pulse that crosses half the supply but turns back before 90%
    wave[(time > 60e-9) & (time < 61e-9)] = 1.2
    durations, runts = rings_post.edge_times(time, wave, 0.18, 1.62)
    # its rise and its fall are both runts, and every edge of the clock is still full
    assert runts == 2
    assert durations.size == 8


def test_main_takes_a_repeated_time_row(tmp_path, capsys):
    write_run(tmp_path, RAMP, repeat_row=True)
    rings_post.main(tmp_path)
    assert figures(capsys.readouterr().out)["code_errors"] == 0


def test_main_reads_the_live_code_while_the_port_holds_a_rail(tmp_path, capsys):
    write_run(tmp_path, RAMP, rail_from=20)
    rings_post.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["code_errors"] == 0
    assert found["overrange_clocks"] == len(RAMP) - 20


def test_main_catches_swapped_bits(tmp_path, capsys):
    write_run(tmp_path, RAMP, swap_bits=True)
    rings_post.main(tmp_path)
    assert figures(capsys.readouterr().out)["code_errors"] >= 8


def test_main_needs_enough_edges(tmp_path):
    write_run(tmp_path, [4] * 20)
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    rings_post.main(tmp_path, least_edges=40)


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    write_run(tmp_path, RAMP)
    (tmp_path / "rings_cpu.txt").unlink()
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    (tmp_path / "rings_cpu.txt").write_text("cpu_seconds many\n")
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    write_run(tmp_path, RAMP)
    (tmp_path / "run.log").write_text("no timing here\n")
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)
    (tmp_path / "rings_wave.txt").write_text("time v(clk)\n0 0 0\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        rings_post.main(tmp_path)


def test_process_cpu_is_read_from_proc():
    seconds = rings_post.process_cpu_seconds(os.getpid())
    assert 0 < seconds < 1e6
    with pytest.raises(MeasureError):
        rings_post.simulator_pid(os.getpid())
