import os
import sys
from pathlib import Path

import numpy as np

from ratchet import measure
from ratchet.measure import MeasureError

STEP = 3e-6
SETTLE = 1e-6
AFTER = 1.5e-6


def phase_lag(edges, step, settle=SETTLE, after=AFTER):
    """Time constant of a first-order response of frequency to a step, from the oscillator's edges.

    A line through the edges before the step and another through those well after it cross
    where an instant response would have put the step; the crossing's delay after the step is
    the time constant. The step must raise the frequency.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    before = edges[(edges > settle) & (edges < step)]
    late = edges[edges > step + after]
    if before.size < 20 or late.size < 20:
        raise MeasureError(f"{before.size} edges before the step and {late.size} after, at least 20 of each needed")
    count_before = np.searchsorted(edges, before)
    count_late = np.searchsorted(edges, late)
    slope_before, offset_before = np.polyfit(before, count_before, 1)
    slope_late, offset_late = np.polyfit(late, count_late, 1)
    if not slope_late > slope_before:
        raise MeasureError("the frequency did not rise at the step")
    crossing = (offset_before - offset_late) / (slope_late - slope_before)
    return crossing - step, slope_before, slope_late


def main(folder):
    columns = measure.read_columns(Path(folder) / "cco_input_wave.txt", ["time", "v(out1)", "v(out2)"])
    time = columns["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    worst = 0.0
    for cco in (1, 2):
        wave = columns[f"v(out{cco})"][keep]
        edges = measure.rising_crossings(time[keep], wave, 0.5 * np.max(wave))
        tau, before, late = phase_lag(edges, STEP)
        measure.print_figure(f"cco{cco}_tau_ns", tau * 1e9)
        measure.print_figure(f"cco{cco}_gain_mhz_per_ua", (late - before) / 1e6)
        worst = max(worst, tau)
    measure.print_figure("input_tau_ns", worst * 1e9)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"cco_input: {error}")
