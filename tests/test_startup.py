import numpy as np
import pytest

from ratchet import startup
from ratchet.measure import MeasureError


def square(frequency, time):
    """A clock whose frequency may change with time, 1.8 V high."""
    phase = np.cumsum(frequency) * (time[1] - time[0])
    return 1.8 * (phase % 1 < 0.5)


def test_start_is_where_the_frequency_comes_within_two_percent():
    time = np.arange(0, 30e-6, 0.2e-9)
    frequency = np.where(time < 7e-6, 12e6, 16.2e6)
    assert startup.start_time(time, square(frequency, time), 16.2e6, 0.9) == pytest.approx(7e-6, abs=0.1e-6)


def test_a_steady_but_wrong_frequency_never_starts():
    time = np.arange(0, 30e-6, 0.2e-9)
    wave = square(np.full_like(time, 16.9e6), time)
    assert startup.start_time(time, wave, 16.2e6, 0.9) == pytest.approx(30e-6, abs=2e-9)
    assert startup.start_time(time, wave, 16.7e6, 0.9) < 0.2e-6


def test_a_late_excursion_moves_the_start():
    time = np.arange(0, 30e-6, 0.2e-9)
    frequency = np.where((time > 20e-6) & (time < 21e-6), 15e6, 16e6)
    assert startup.start_time(time, square(frequency, time), 16e6, 0.9) == pytest.approx(21e-6, abs=0.1e-6)


def test_a_silent_oscillator_takes_the_whole_record():
    time = np.arange(0, 30e-6, 1e-9)
    assert startup.start_time(time, np.zeros_like(time), 16e6, 0.9) == pytest.approx(30e-6, abs=2e-9)


def test_no_settled_frequency_fails():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(MeasureError):
        startup.start_time(time, np.zeros_like(time), 0.0, 0.9)
