import numpy as np
import pytest

from ratchet import cco_follow
from ratchet.measure import MeasureError

VDD = 1.8


def record(core_hz, out_wave, step=0.5e-9):
    """Columns as the bench writes them: cco2's drains swing at core_hz(t), its output is out_wave(phase)."""
    stop = len(cco_follow.LEVELS_A) * cco_follow.DWELL_S
    time = np.arange(0.0, stop, step)
    phase = np.cumsum(core_hz(time)) * step
    swing = 0.35 * np.sin(2 * np.pi * phase)
    columns = {"time": time, "v(xcco2.d1)": 1.2 + swing, "v(xcco2.d2)": 1.2 - swing,
               "v(cco2_out)": out_wave(phase, time)}
    return columns


def rising_with_input(time):
    """A core frequency that follows the staircase, 5 MHz a microampere."""
    level = np.minimum((time // cco_follow.DWELL_S).astype(int), len(cco_follow.LEVELS_A) - 1)
    return 5e12 * cco_follow.LEVELS_A[level]


def following(phase, time):
    """Rail to rail, 3 ns behind the core."""
    return np.where(((phase - 3e-9 * rising_with_input(time)) % 1) < 0.5, VDD, 0.0)


def test_an_output_that_follows_its_core_loses_nothing():
    rows = cco_follow.level_counts(record(rising_with_input, following), 2, VDD)
    assert len(rows) == len(cco_follow.LEVELS_A)
    assert all(row[5] == 0 for row in rows)
    # the top level: 40 MHz, 32 cycles in its 0.8 us window
    assert rows[-1][1] >= 31


def test_an_output_stuck_from_a_level_on_loses_every_cycle_but_one():
    def stuck(phase, time):
        return np.where(time < 5 * cco_follow.DWELL_S, following(phase, time), VDD)

    rows = cco_follow.level_counts(record(rising_with_input, stuck), 2, VDD)
    assert [row[5] for row in rows[:5]] == [0] * 5
    for level, core_cycles, _, out_cycles, _, lost in rows[5:]:
        assert out_cycles == 0
        assert lost == core_cycles - 1


def test_half_swing_edges_are_not_counted():
    def runts(phase, time):
        full = following(phase, time)
        return np.where(time < 4 * cco_follow.DWELL_S, full, 0.3 + 0.5 * full / VDD)

    rows = cco_follow.level_counts(record(rising_with_input, runts), 2, VDD)
    assert all(row[3] == 0 and row[5] > 0 for row in rows[4:])


def test_an_output_at_half_the_core_rate_is_caught():
    def halved(phase, time):
        return np.where((phase % 2) < 1, VDD, 0.0)

    rows = cco_follow.level_counts(record(rising_with_input, halved), 2, VDD)
    assert all(row[5] >= row[1] // 2 - 1 for row in rows)
    assert sum(row[5] for row in rows) > 50


def test_staircase_holds_each_level_for_its_dwell():
    line = cco_follow.staircase("istair2", "cco2_in")
    assert line.startswith("istair2 0 cco2_in pwl(")
    numbers = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, amps = numbers[0::2], numbers[1::2]
    assert amps[0] == 1e-6 and amps[-1] == 8e-6
    assert np.interp(2.5e-6, times, amps) == 3e-6
    assert all(np.diff(times) > 0)


def test_a_core_that_stops_cannot_be_judged():
    def stopping(time):
        return np.where(time < 3 * cco_follow.DWELL_S, rising_with_input(time), 0.0)

    with pytest.raises(MeasureError):
        cco_follow.level_counts(record(stopping, following), 2, VDD)
