import numpy as np
import pytest

from ratchet import cco_input
from ratchet.measure import MeasureError


def first_order_edges(f0, f1, tau, step=3e-6, stop=7e-6, dt=0.05e-9):
    """Rising edges of an oscillator whose frequency moves from f0 to f1 with time constant tau at step."""
    time = np.arange(0, stop, dt)
    after = np.clip(time - step, 0, None)
    frequency = np.where(time < step, f0, f1 - (f1 - f0) * np.exp(-after / tau))
    phase = np.cumsum(frequency) * dt
    return time[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]


def test_known_time_constant():
    for tau in (20e-9, 80e-9, 300e-9):
        found, before, late = cco_input.phase_lag(first_order_edges(16.4e6, 17.2e6, tau), 3e-6)
        assert found == pytest.approx(tau, abs=3e-9)
        assert before == pytest.approx(16.4e6, rel=1e-3)
        assert late == pytest.approx(17.2e6, rel=1e-3)


def test_instant_response_has_no_lag():
    found, _, _ = cco_input.phase_lag(first_order_edges(16.4e6, 17.2e6, 1e-12), 3e-6)
    assert abs(found) < 3e-9


def test_falling_frequency_or_short_record_fails():
    with pytest.raises(MeasureError):
        cco_input.phase_lag(first_order_edges(17.2e6, 16.4e6, 50e-9), 3e-6)
    with pytest.raises(MeasureError):
        cco_input.phase_lag(first_order_edges(16.4e6, 17.2e6, 50e-9, stop=3.5e-6), 3e-6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        cco_input.main(tmp_path)
