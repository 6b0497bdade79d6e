import os
import re
import sys
from pathlib import Path

import numpy as np

from ratchet import measure
from ratchet.measure import MeasureError

FCLK = 4.096e6
BITS = ["v(code0)", "v(code1)", "v(code2)"]
SKIP = 2

# A cco2 edge this close to a sampling edge may land in either clock, since the
# samplers' aperture and the ring's clock-to-output delay move the true
# sampling instant by up to about a nanosecond at the slow corner.
WINDOW = 2e-9


def code_errors(boundaries, edges, codes, window=WINDOW):
    """Fewest clocks whose code differs from the cco2 edges counted between rising clock edges.

    codes[i] belongs to the interval from boundaries[i] to boundaries[i + 1]. An edge within window of a
    boundary may be counted on either side, and the choice that leaves the fewest errors is taken.
    """
    boundaries = np.asarray(boundaries, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    codes = np.asarray(codes)
    if boundaries.size != codes.size + 1:
        raise MeasureError(f"{codes.size} codes need {codes.size + 1} clock edges, got {boundaries.size}")
    counts = np.diff(np.searchsorted(edges, boundaries, side="right"))

    # moving the edge near a boundary changes the clock before it by shift, the one after by -shift
    shift = np.zeros(boundaries.size, dtype=int)
    for index, boundary in enumerate(boundaries):
        near = edges[np.abs(edges - boundary) < window]
        if near.size > 1:
            raise MeasureError(f"{near.size} cco2 edges within {window:g} s of the clock edge at {boundary:g} s")
        if near.size:
            shift[index] = -1 if near[0] <= boundary else 1

    cost = [0, 0 if shift[0] else np.inf]
    for index, code in enumerate(codes):
        following = []
        for moved_after in (0, 1):
            if moved_after and not shift[index + 1]:
                following.append(np.inf)
                continue
            options = []
            for moved_before, so_far in enumerate(cost):
                count = counts[index] - moved_before * shift[index] + moved_after * shift[index + 1]
                options.append(so_far + int(np.clip(count, 2, 6) != code))
            following.append(min(options))
        cost = following
    return int(min(cost))


def duty(time, values, threshold, start, stop):
    """Share of the time from start to stop that values spend above threshold."""
    high = (np.asarray(values) > threshold).astype(float)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * high[:-1])))
    return float(np.diff(np.interp([start, stop], time, cumulative))[0] / (stop - start))


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} reports no analysis time")
    return float(found[-1])


def main(folder):
    folder = Path(folder)
    names = ["time", "v(clk)", "v(cco2)", "v(rst_n)", "v(overrange)", "v(cpl)", "v(cco1_clk)", *BITS]
    columns = measure.read_columns(folder / "rings_wave.txt", names)
    # rows closer than the printed digits resolve repeat a time, so only the first is kept
    rising = np.concatenate(([True], np.diff(columns["time"]) > 0))
    columns = {name: values[rising] for name, values in columns.items()}
    time = columns["time"]
    threshold = 0.5 * np.max(columns["v(clk)"])
    period = 1 / FCLK

    release = measure.rising_crossings(time, columns["v(rst_n)"], threshold)
    if release.size != 1:
        raise MeasureError(f"reset is released {release.size} times, not once")
    boundaries = measure.rising_crossings(time, columns["v(clk)"], threshold)
    boundaries = boundaries[boundaries > release[0]][SKIP:]
    boundaries = boundaries[boundaries + 0.75 * period <= time[-1]]
    if boundaries.size < 2:
        raise MeasureError("fewer than two clock edges after reset")

    read = boundaries[1:] + 0.75 * period
    bits = np.column_stack([np.interp(read, time, columns[name]) for name in BITS])
    codes = measure.code_from_bits(bits, threshold)
    edges = measure.rising_crossings(time, columns["v(cco2)"], threshold)
    flagged = np.interp(read, time, columns["v(overrange)"]) > threshold

    measure.print_figure("code_errors", code_errors(boundaries, edges, codes))
    measure.print_figure("clocks_checked", codes.size)
    measure.print_figure("overrange_clocks", int(flagged.sum()))
    measure.print_figure("cpl_duty", duty(time, columns["v(cpl)"], threshold, boundaries[0], boundaries[-1]))
    measure.print_figure("cco1_clk_edges", measure.rising_crossings(time, columns["v(cco1_clk)"], threshold).size)
    measure.print_figure("seconds_per_clock", analysis_seconds(folder / "run.log") / ((time[-1] - time[0]) * FCLK))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"rings_post: {error}")
