import numpy as np
import pytest

from ratchet import startup_post
from ratchet.measure import MeasureError


def chirp(start, time):
    """A clock that runs slow and then settles at 16 MHz from start on."""
    frequency = np.where(time < start, 4e6, 16e6)
    phase = np.cumsum(frequency) * (time[1] - time[0])
    return 1.8 * (phase % 1 < 0.5)


def test_settled_time_finds_the_change():
    time = np.arange(0, 30e-6, 0.2e-9)
    assert startup_post.settled_time(time, chirp(7e-6, time)) == pytest.approx(7e-6, abs=0.3e-6)
    assert startup_post.settled_time(time, chirp(3e-6, time)) == pytest.approx(3e-6, abs=0.3e-6)


def test_a_silent_oscillator_takes_the_whole_record():
    time = np.arange(0, 30e-6, 1e-9)
    assert startup_post.settled_time(time, np.zeros_like(time)) == pytest.approx(30e-6, abs=2e-9)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_post.main(tmp_path)
    (tmp_path / "startup_wave.txt").write_text(" time v(cco1_out) v(cco2_out)\n0 0 x\n")
    with pytest.raises(MeasureError):
        startup_post.main(tmp_path)
