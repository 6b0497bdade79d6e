import numpy as np
import pytest

from ratchet import cco_sweep, measure


def linear_cco(start_hz, step_hz):
    return lambda code: start_hz + step_hz * code


def test_search_rounds_to_the_nearest_code_below_the_limit():
    # 10 MHz + 0.4 MHz a code: code 16 gives 16.4 MHz, code 17 gives 16.8 MHz
    assert cco_sweep.trim_search(linear_cco(10e6, 0.4e6)) == 16


def test_search_keeps_a_bit_at_exactly_129_over_128():
    limit = cco_sweep.TARGET_HZ * 129 / 128
    assert cco_sweep.trim_search(linear_cco(limit - 20 * 0.3e6, 0.3e6)) == 20
    assert cco_sweep.trim_search(linear_cco(limit - 20 * 0.3e6 + 1, 0.3e6)) == 19


def test_search_ends_at_the_rails():
    assert cco_sweep.trim_search(linear_cco(30e6, 0.1e6)) == 0
    assert cco_sweep.trim_search(linear_cco(5e6, 0.1e6)) == 31


def write_square(path, frequency, cycles, vdd=1.8, points_per_cycle=40):
    time = np.arange(int(cycles * points_per_cycle)) / (frequency * points_per_cycle) + cco_sweep.SETTLE
    time = np.concatenate(([0.0], time))
    volts = np.where((time * frequency) % 1 < 0.5, vdd, 0.0)
    np.savetxt(path, np.column_stack((time, volts)), header="time v(out)", comments="")


def test_frequency_of_a_known_square_wave(tmp_path):
    path = tmp_path / "wave.txt"
    write_square(path, 16.384e6, 120)
    assert cco_sweep.frequency_of(path, 0.9) == pytest.approx(16.384e6, rel=1e-6)


def test_inverted_wave_gives_the_same_frequency(tmp_path):
    path = tmp_path / "wave.txt"
    write_square(path, 8e6, 120)
    table = np.loadtxt(path, skiprows=1)
    table[:, 1] = 1.8 - table[:, 1]
    np.savetxt(path, table, header="time v(out)", comments="")
    assert cco_sweep.frequency_of(path, 0.9) == pytest.approx(8e6, rel=1e-6)


def test_fewer_than_100_cycles_fail(tmp_path):
    path = tmp_path / "wave.txt"
    write_square(path, 16.384e6, 60)
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of(path, 0.9)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of(tmp_path / "none.txt", 0.9)
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of("tests/cases/cco_sweep_garbled.txt", 0.9)


def test_span_covers_the_cycles_and_rejects_no_estimate():
    assert cco_sweep.span_for(10e6) == pytest.approx(0.5e-6 + 1.1 * 102 / 10e6)
    with pytest.raises(measure.MeasureError):
        cco_sweep.span_for(0)


def test_linearity_of_a_bow_either_way():
    # y = s^2 on -1, 0, 1: the best line is 2/3, the worst residual 2/3 of a span of 1
    assert measure.linearity_pct_span([-1, 0, 1], [1, 0, 1]) == pytest.approx(200 / 3)
    assert measure.linearity_pct_span([-1, 0, 1], [-1, 0, -1]) == pytest.approx(200 / 3)
    line = 3 + 2 * cco_sweep.SCALES
    assert measure.linearity_pct_span(cco_sweep.SCALES, line) == pytest.approx(0, abs=1e-9)
