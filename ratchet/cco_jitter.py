import numpy as np

from ratchet import measure

START_S = 1e-6
LAG = 4
LEAST_PERIODS = 40


def edges(path):
    """Rising zero crossings of the timing capacitor's voltage after the start-up."""
    columns = measure.read_columns(path, ["time", "ramp"])
    # ngspice repeats the time of a breakpoint, so only rising time samples are kept
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    crossings = measure.rising_crossings(columns["time"][keep], columns["ramp"][keep], 0.0)
    return crossings[crossings >= START_S]


def walk_ps(quiet, noisy, lag=LAG):
    """Random-walk timing error added per period, in ps, from edges with and without noise.

    A threshold error at one switch delays every later edge, so the noisy run drifts from the
    quiet one; the variance of that drift over lag periods, divided by lag, is the independent
    timing error per period. Lags of two or more skip the correlation between neighbouring
    half periods.
    """
    quiet = np.asarray(quiet, dtype=float)
    noisy = np.asarray(noisy, dtype=float)
    count = min(quiet.size, noisy.size)
    if count < LEAST_PERIODS + lag:
        raise measure.MeasureError(f"{count} edges, fewer than {LEAST_PERIODS + lag}")
    period = np.mean(np.diff(quiet[:count]))
    drift = noisy[:count] - quiet[:count]
    if np.max(np.abs(drift)) > 0.25 * period:
        raise measure.MeasureError("the noisy run drifted by more than a quarter period, so its edges no longer pair up")
    steps = drift[lag:] - drift[:-lag]
    return 1e12 * float(np.sqrt(np.mean(steps ** 2) / lag))
