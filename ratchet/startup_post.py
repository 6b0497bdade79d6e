import os
import sys
from pathlib import Path

import numpy as np

from ratchet import measure
from ratchet.measure import MeasureError

TOLERANCE = 0.05
TAIL = 40


def settled_time(time, wave):
    """First rising edge after which every period lies within 5% of the mean of the last 40.

    An oscillator that never settles within the record is given the record's end, which fails the row.
    """
    if time.size < 2:
        raise MeasureError("the record is empty")
    edges = measure.rising_crossings(time, wave, 0.5 * max(np.max(wave), 1e-3))
    if edges.size < TAIL + 2:
        print(f"only {edges.size} rising edges, so the oscillator has not started by {time[-1] * 1e6:.1f} us")
        return time[-1]
    periods = np.diff(edges)
    final = periods[-TAIL:].mean()
    outside = np.nonzero(np.abs(periods / final - 1) > TOLERANCE)[0]
    return edges[outside[-1] + 1] if outside.size else edges[0]


def main(folder):
    columns = measure.read_columns(Path(folder) / "startup_wave.txt", ["time", "v(cco1_out)", "v(cco2_out)"])
    times = [settled_time(columns["time"], columns[f"v(cco{cco}_out)"]) for cco in (1, 2)]
    measure.print_figure("cco1_start_us", times[0] * 1e6)
    measure.print_figure("cco2_start_us", times[1] * 1e6)
    measure.print_figure("start_us", max(times) * 1e6)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"startup_post: {error}")
