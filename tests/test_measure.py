import numpy as np
import pytest

from ratchet import measure
from ratchet.measure import MeasureError


def test_sinc2_weights_are_a_symmetric_triangle():
    weights = measure.sinc2_weights(96) * 48 * 49
    assert weights.size == 96
    assert np.allclose(weights[:3], [1, 2, 3]) and np.allclose(weights[-3:], [3, 2, 1])
    assert np.allclose(weights[47:49], [48, 48])


def test_sinc2_mean_known_values():
    assert measure.sinc2_mean(np.full(96, 4.0)) == pytest.approx(4.0)
    assert measure.sinc2_mean(np.arange(96.0)) == pytest.approx(47.5)
    codes = np.full(96, 4.0)
    codes[47] = 6
    assert measure.sinc2_mean(codes) == pytest.approx(4 + 2 * 48 / 2352)
    codes = np.full(96, 4.0)
    codes[0] = 6
    assert measure.sinc2_mean(codes) == pytest.approx(4 + 2 / 2352)


def test_sinc2_mean_takes_the_last_codes():
    codes = np.concatenate([np.full(10, 2.0), np.full(96, 5.0)])
    assert measure.sinc2_mean(codes) == pytest.approx(5.0)


@pytest.mark.parametrize("codes", [np.full(95, 4.0), np.array([4.0] * 95 + [np.nan]), []])
def test_sinc2_mean_refuses_short_or_bad_records(codes):
    with pytest.raises(MeasureError):
        measure.sinc2_mean(codes)


def test_dc_transfer_ideal_and_gain_error():
    volts = [-0.25, 0.0, 0.25]
    assert measure.dc_transfer_figures(volts, [3.2, 4.0, 4.8]) == pytest.approx(
        {"gain_error_pct": 0, "linearity_pct_fs": 0, "offset_pct_fs": 0}, abs=1e-9)
    figures = measure.dc_transfer_figures(volts, [3.12, 4.0, 4.88])
    assert figures["gain_error_pct"] == pytest.approx(10)
    figures = measure.dc_transfer_figures(volts, [3.36, 4.0, 4.64])
    assert figures["gain_error_pct"] == pytest.approx(-20)


def test_dc_transfer_order_and_sign():
    forward = measure.dc_transfer_figures([-0.25, 0.0, 0.25], [3.1, 4.05, 4.9])
    backward = measure.dc_transfer_figures([0.25, 0.0, -0.25], [4.9, 4.05, 3.1])
    assert forward == pytest.approx(backward)
    inverted = measure.dc_transfer_figures([-0.25, 0.0, 0.25], [4.8, 4.0, 3.2])
    assert inverted["gain_error_pct"] == pytest.approx(-200)


def test_dc_transfer_offset_and_linearity():
    offset = measure.dc_transfer_figures([-0.25, 0.0, 0.25], [3.232, 4.032, 4.832])
    assert offset["offset_pct_fs"] == pytest.approx(1.0)
    assert measure.dc_transfer_figures([-0.25, 0.0, 0.25], [3.168, 3.968, 4.768])["offset_pct_fs"] == pytest.approx(-1.0)
    bowed = measure.dc_transfer_figures([-0.25, 0.0, 0.25], [3.2, 4.032, 4.8])
    assert bowed["linearity_pct_fs"] == pytest.approx(100 * 0.032 * 2 / 3 / 3.2)


def test_dc_transfer_refuses_flat_or_unequal_input():
    with pytest.raises(MeasureError):
        measure.dc_transfer_figures([-0.25, 0.0, 0.25], [4.0, 4.0, 4.0])
    with pytest.raises(MeasureError):
        measure.dc_transfer_figures([-0.25, 0.25], [3.2, 4.0, 4.8])
    with pytest.raises(MeasureError):
        measure.dc_transfer_figures([0.1, 0.1, 0.1], [3.2, 4.0, 4.8])


def test_linearity_pct_span_picks_the_largest_either_way():
    x = np.arange(5.0)
    for bump in ([0, 0, 0.4, 0, 0], [0, 0.1, 0, -0.3, 0], [0, 0.3, 0, -0.1, 0]):
        y = 10 * x + np.array(bump)
        slope, intercept = np.polyfit(x, y, 1)
        expected = 100 * np.max(np.abs(y - slope * x - intercept)) / np.ptp(y)
        assert measure.linearity_pct_span(x, y) == pytest.approx(expected)
    assert measure.linearity_pct_span(x, 3 * x + 1) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.linearity_pct_span(x, np.ones(5))


def test_frequency_from_crossings():
    time = np.linspace(0, 10e-6, 20001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 1.6384e6 * time)
    assert measure.frequency_from_crossings(time, wave, 0.9) == pytest.approx(1.6384e6, rel=1e-5)
    assert measure.frequency_from_crossings(time, wave, 0.9, start=5e-6) == pytest.approx(1.6384e6, rel=1e-5)
    doubled = 0.9 + 0.9 * np.sin(2 * np.pi * 3.2768e6 * time)
    assert measure.frequency_from_crossings(time, doubled, 0.9) == pytest.approx(3.2768e6, rel=1e-5)


def test_rising_crossings_ignore_falling_edges():
    time = np.arange(8.0)
    values = np.array([0, 1, 1, 0, 0, 1, 1, 0.0])
    assert measure.rising_crossings(time, values, 0.5) == pytest.approx([0.5, 4.5])
    assert measure.rising_crossings(time, 1 - values, 0.5) == pytest.approx([2.5, 6.5])


def test_frequency_refuses_bad_records():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.frequency_from_crossings(time, np.zeros(100), 0.9)
    with pytest.raises(MeasureError):
        measure.frequency_from_crossings(time[::-1], np.sin(time * 1e8), 0.0)
    with pytest.raises(MeasureError):
        measure.frequency_from_crossings(time, np.ones(99), 0.5)


def test_mean_power():
    time = np.linspace(0, 1e-6, 11)
    assert measure.mean_power(time, np.full(11, 10e-6), 1.8, 0, 1e-6) == pytest.approx(18e-6)
    ramp = np.linspace(0, 20e-6, 11)
    assert measure.mean_power(time, ramp, 1.8, 0, 1e-6) == pytest.approx(18e-6)
    assert measure.mean_power(time, ramp, 1.8, 0.5e-6, 1e-6) == pytest.approx(1.8 * 15e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, ramp, 1.8, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, ramp, 1.8, 0.8e-6, 0.5e-6)


def test_code_from_bits_is_least_significant_first():
    bits = np.array([[1.8, 0, 0], [0, 0, 1.8], [1.8, 1.8, 0], [0, 0, 0]])
    assert list(measure.code_from_bits(bits, 0.9)) == [1, 4, 3, 0]
    with pytest.raises(MeasureError):
        measure.code_from_bits(np.array([[np.nan, 0, 0]]), 0.9)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = measure.read_columns(path, ["time", "v(b)"])
    assert list(columns["v(b)"]) == [2, 4]
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["v(c)"])
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_columns(garbled, ["time"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n 0 1\n")
    with pytest.raises(MeasureError):
        measure.read_columns(short, ["time"])


def test_print_figure_refuses_nan(capsys):
    measure.print_figure("gain_error_pct", 1.25)
    assert capsys.readouterr().out == "gain_error_pct = 1.25\n"
    with pytest.raises(MeasureError):
        measure.print_figure("gain_error_pct", float("nan"))
