import numpy as np
import pytest

from ratchet import cco_jitter, measure

PERIOD = 61e-9


def quiet_edges(count=400):
    return cco_jitter.START_S + PERIOD * np.arange(count)


def write_ramp(path, edges, points_per_period=20):
    """A sine through zero, rising at the given edges."""
    time = np.linspace(0, edges[-1], int(edges[-1] / PERIOD * points_per_period))
    phase = np.interp(time, edges, np.arange(edges.size), left=np.nan)
    phase = np.where(np.isnan(phase), (time - edges[0]) / PERIOD, phase)
    np.savetxt(path, np.column_stack((time, np.sin(2 * np.pi * phase))), header="time ramp", comments="")


def test_known_walk_is_found():
    quiet = quiet_edges()
    steps = np.random.default_rng(7).normal(0, 10e-12, quiet.size)
    assert cco_jitter.walk_ps(quiet, quiet + np.cumsum(steps)) == pytest.approx(10, rel=0.15)


def test_twice_the_walk_reads_twice_and_the_order_does_not_matter():
    quiet = quiet_edges()
    walk = np.cumsum(np.random.default_rng(3).normal(0, 6e-12, quiet.size))
    single = cco_jitter.walk_ps(quiet, quiet + walk)
    assert cco_jitter.walk_ps(quiet, quiet + 2 * walk) == pytest.approx(2 * single)
    assert cco_jitter.walk_ps(quiet + walk, quiet) == pytest.approx(single)


def test_threshold_noise_counts_twice():
    # each threshold error d lengthens the half period before it and the one after it,
    # so every later edge moves by 2 d: 2 x sqrt(2) x 3 ps a period for two switches of 3 ps
    quiet = quiet_edges(800)
    errors = np.random.default_rng(11).normal(0, 3e-12, 2 * quiet.size)
    shift = np.cumsum(2 * errors.reshape(-1, 2).sum(axis=1))
    assert cco_jitter.walk_ps(quiet, quiet + shift) == pytest.approx(2 * np.sqrt(2) * 3, rel=0.15)


def test_edges_from_a_written_ramp(tmp_path):
    quiet = quiet_edges(100)
    path = tmp_path / "quiet.txt"
    write_ramp(path, quiet)
    found = cco_jitter.edges(path)
    assert found.size >= 95
    assert np.diff(found).mean() == pytest.approx(PERIOD, rel=1e-3)


def test_too_few_periods_or_lost_pairing_fail():
    quiet = quiet_edges(30)
    with pytest.raises(measure.MeasureError):
        cco_jitter.walk_ps(quiet, quiet)
    quiet = quiet_edges()
    with pytest.raises(measure.MeasureError):
        cco_jitter.walk_ps(quiet, quiet + 0.4 * PERIOD)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        cco_jitter.edges(tmp_path / "none.txt")
    with pytest.raises(measure.MeasureError):
        cco_jitter.edges("tests/cases/cco_sweep_garbled_ramp.txt")


def test_repeated_breakpoint_times_are_skipped(tmp_path):
    quiet = quiet_edges(100)
    path = tmp_path / "quiet.txt"
    write_ramp(path, quiet)
    table = np.loadtxt(path, skiprows=1)
    table = np.insert(table, 50, table[50], axis=0)
    np.savetxt(path, table, header="time ramp", comments="")
    assert np.diff(cco_jitter.edges(path)).mean() == pytest.approx(PERIOD, rel=1e-3)
