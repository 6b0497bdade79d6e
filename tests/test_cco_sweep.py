import numpy as np
import pytest

from ratchet import cco_sweep, measure


def linear_cco(start_hz, step_hz):
    return lambda code: start_hz + step_hz * code


def test_window_count_of_the_target_is_128():
    assert cco_sweep.window_count(16.384e6) == 128
    assert cco_sweep.window_count(16.384e6 * 0.999) == 127


def test_a_bit_is_kept_up_to_half_a_step_above_128():
    # 3/256 of 171 is just over 2 counts, of 170 just under
    assert cco_sweep.keeps(130, 171)
    assert not cco_sweep.keeps(130, 170)
    assert cco_sweep.keeps(128, 100)
    assert not cco_sweep.keeps(129, 85)


def test_search_ends_on_the_code_nearest_the_target():
    # 10 MHz + 0.4 MHz a code: code 16 gives 16.4 MHz, code 17 gives 16.8 MHz
    assert cco_sweep.trim_search(linear_cco(10e6, 0.4e6)) == 16
    # 8 MHz + 0.5 MHz a code: code 17 (16.5 MHz) is nearer than code 16 (16.0 MHz)
    assert cco_sweep.trim_search(linear_cco(8e6, 0.5e6)) == 17


def test_search_ends_at_the_rails():
    assert cco_sweep.trim_search(linear_cco(30e6, 0.1e6)) == 0
    assert cco_sweep.trim_search(linear_cco(5e6, 0.1e6)) == 31


def test_gain_of_a_known_slope_and_its_sign():
    # 0.82 MHz/uA across in +- 1 uA
    assert cco_sweep.gain_mhz_per_ua(15.56e6, 17.2e6) == pytest.approx(0.82)
    assert cco_sweep.gain_mhz_per_ua(17.2e6, 15.56e6) == pytest.approx(-0.82)


def write_square(path, frequency, cycles, vdd=1.8, points_per_cycle=40):
    time = np.arange(int(cycles * points_per_cycle)) / (frequency * points_per_cycle) + cco_sweep.SETTLE
    time = np.concatenate(([0.0], time))
    volts = np.where((time * frequency) % 1 < 0.5, vdd, 0.0)
    np.savetxt(path, np.column_stack((time, volts, vdd - volts)), header="time v(out1) v(out2)", comments="")


def test_frequency_of_a_known_square_wave_in_either_column(tmp_path):
    path = tmp_path / "wave.txt"
    write_square(path, 16.384e6, 120)
    assert cco_sweep.frequency_of(path, "v(out1)", 0.9) == pytest.approx(16.384e6, rel=1e-6)
    assert cco_sweep.frequency_of(path, "v(out2)", 0.9) == pytest.approx(16.384e6, rel=1e-6)


def test_fewer_than_100_cycles_fail(tmp_path):
    path = tmp_path / "wave.txt"
    write_square(path, 16.384e6, 60)
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of(path, "v(out1)", 0.9)


def test_missing_column_and_garbled_records_fail(tmp_path):
    path = tmp_path / "wave.txt"
    write_square(path, 16.384e6, 120)
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of(path, "v(out3)", 0.9)
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of(tmp_path / "none.txt", "v(out1)", 0.9)
    with pytest.raises(measure.MeasureError):
        cco_sweep.frequency_of("tests/cases/cco_sweep_garbled.txt", "v(out)", 0.9)


def test_span_covers_the_cycles_and_rejects_no_estimate():
    assert cco_sweep.span_for(10e6) == pytest.approx(0.5e-6 + 1.1 * 102 / 10e6)
    with pytest.raises(measure.MeasureError):
        cco_sweep.span_for(0)


def test_bench_drives_each_cco_at_its_own_currents():
    text = cco_sweep.bench(1.8, {"cco1": 16, "cco2": 3}, [(1.5, 1e-6, 8e-6, "point.txt")])
    assert "xcco1 vdd 0 ib1 in1 t10 t11 t12 t13 t14 byp out1 cco1" in text
    assert "alter iin1 dc = 7e-06" in text
    assert "alter iib2 dc = 7.5e-07" in text
    assert "vt14 tb14 0 1.8" in text and "vt13 tb13 0 0" in text
    assert "vt20 tb20 0 1.8" in text and "vt21 tb21 0 1.8" in text and "vt22 tb22 0 0" in text


def test_linearity_of_a_bow_either_way():
    # y = s^2 on -1, 0, 1: the best line is 2/3, the worst residual 2/3 of a span of 1
    assert measure.linearity_pct_span([-1, 0, 1], [1, 0, 1]) == pytest.approx(200 / 3)
    assert measure.linearity_pct_span([-1, 0, 1], [-1, 0, -1]) == pytest.approx(200 / 3)
    line = 3 + 2 * cco_sweep.SCALES
    assert measure.linearity_pct_span(cco_sweep.SCALES, line) == pytest.approx(0, abs=1e-9)
