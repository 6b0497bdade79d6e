import os
import re
import sys
from pathlib import Path

import numpy as np

from ratchet import measure
from ratchet.measure import MeasureError

FCLK = 4.096e6
BITS = ["v(code0)", "v(code1)", "v(code2)"]
ENABLES = ["v(en0)", "v(en1)", "v(en2)", "v(en3)"]
SKIP = 2
LEAST_EDGES = 100
UNCHECKED = -1

# A cco2 edge this close to a sampling edge may land in either clock, since the
# bridges and the simulator's step move the true sampling instant by a fraction
# of a nanosecond.
WINDOW = 2e-9


def code_errors(boundaries, edges, codes, window=WINDOW):
    """Fewest clocks whose codes differ from the cco2 edges counted between rising clock edges.

    codes[i] belongs to the interval from boundaries[i] to boundaries[i + 1]. It is one code, or a row
    of codes that must all agree with the count, where UNCHECKED marks a code left out. An edge within
    window of a boundary may be counted on either side, and the choice that leaves the fewest errors
    is taken.
    """
    boundaries = np.asarray(boundaries, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    codes = np.asarray(codes)
    if codes.ndim == 1:
        codes = codes[:, np.newaxis]
    if codes.ndim != 2 or boundaries.size != codes.shape[0] + 1:
        raise MeasureError(f"{codes.shape[0]} clocks of codes need {codes.shape[0] + 1} clock edges, got {boundaries.size}")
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
    for index, row in enumerate(codes):
        checked = row[row != UNCHECKED]
        following = []
        for moved_after in (0, 1):
            if moved_after and not shift[index + 1]:
                following.append(np.inf)
                continue
            options = []
            for moved_before, so_far in enumerate(cost):
                count = counts[index] - moved_before * shift[index] + moved_after * shift[index + 1]
                options.append(so_far + int(np.any(checked != np.clip(count, 2, 6))))
            following.append(min(options))
        cost = following
    return int(min(cost))


def edge_times(time, values, low, high):
    """10 to 90% time of every full edge, and the midpoint crossings that belong to no full edge.

    A crossing of the midpoint is a full edge when, since the midpoint crossing before it, the wave
    has gone past the level it leaves, and before the next one it reaches the level it heads for.
    Any other crossing, such as either side of a pulse that turns back short of a rail, is a runt.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    middle = 0.5 * (low + high)
    rising = measure.rising_crossings(time, values, middle)
    falling = measure.rising_crossings(time, -values, -middle)
    crossings = sorted([(at, 1) for at in rising] + [(at, -1) for at in falling])
    bounds = [time[0]] + [at for at, _ in crossings] + [time[-1]]
    durations = []
    runts = 0
    for index, (at, sign) in enumerate(crossings):
        before = (time >= bounds[index]) & (time <= at)
        after = (time >= at) & (time <= bounds[index + 2])
        wave = sign * values
        start, stop = (low, high) if sign > 0 else (-high, -low)
        if not np.any(wave[before] < start) or not np.any(wave[after] >= stop):
            runts += 1
            continue
        span = (time >= bounds[index]) & (time <= bounds[index + 2])
        starts = measure.rising_crossings(time[span], wave[span], start)
        stops = measure.rising_crossings(time[span], wave[span], stop)
        durations.append(stops[stops >= at][0] - starts[starts <= at][-1])
    return np.array(durations), runts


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


def process_cpu_seconds(pid):
    """User plus system seconds of a process and every thread it has run, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def simulator_pid(pid):
    """The nearest ngspice among the ancestors of pid."""
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        if stat[stat.index("(") + 1 : stat.rindex(")")] == "ngspice":
            return pid
        pid = int(stat.rsplit(")", 1)[1].split()[1])
    raise MeasureError("no ngspice process above this one")


def cpu_seconds(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = re.fullmatch(r"\s*cpu_seconds\s+(\d+(\.\d*)?)\s*", text)
    if not found:
        raise MeasureError(f"{path} holds no cpu_seconds line")
    return float(found.group(1))


def main(folder, least_edges=LEAST_EDGES):
    folder = Path(folder)
    names = ["time", "v(clk)", "v(cco1)", "v(cco2)", "v(rst_n)", "v(overrange)", "v(cpl)", *BITS, *ENABLES]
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

    # the code port holds a rail while overrange is flagged, the dac enables carry the live code
    read = boundaries[1:] + 0.75 * period
    flagged = np.interp(read, time, columns["v(overrange)"]) > threshold
    port = measure.code_from_bits(np.column_stack([np.interp(read, time, columns[name]) for name in BITS]), threshold)
    enables = np.column_stack([np.interp(read, time, columns[name]) for name in ENABLES]) > threshold
    live = 2 + enables.sum(axis=1)
    codes = np.column_stack([live, np.where(flagged, UNCHECKED, port)])

    edges = measure.rising_crossings(time, columns["v(cco2)"], threshold)
    counted = edges[(edges > boundaries[0]) & (edges <= boundaries[-1])]
    if counted.size < least_edges:
        raise MeasureError(f"{counted.size} cco2 edges in the checked clocks, fewer than {least_edges}")
    counts = np.diff(np.searchsorted(edges, boundaries, side="right"))
    simulated_clocks = (time[-1] - time[0]) * FCLK

    measure.print_figure("code_errors", code_errors(boundaries, edges, codes))
    vdd = np.max(columns["v(clk)"])
    slowest, runts = 0.0, 0
    for name in ("v(cco1)", "v(cco2)"):
        durations, found = edge_times(time, columns[name], 0.1 * vdd, 0.9 * vdd)
        if durations.size < least_edges:
            raise MeasureError(f"{durations.size} full edges on {name}, fewer than {least_edges}")
        slowest = max(slowest, float(durations.max()))
        runts += found
    measure.print_figure("cco_edge_ns", slowest * 1e9)
    measure.print_figure("cco_runts", runts)
    measure.print_figure("clocks_checked", live.size)
    measure.print_figure("cco2_edges", counted.size)
    measure.print_figure("fewest_cycles", counts.min())
    measure.print_figure("most_cycles", counts.max())
    measure.print_figure("overrange_clocks", int(flagged.sum()))
    measure.print_figure("cpl_duty", duty(time, columns["v(cpl)"], threshold, boundaries[0], boundaries[-1]))
    measure.print_figure("seconds_per_clock", analysis_seconds(folder / "run.log") / simulated_clocks)
    cpu = cpu_seconds(folder / "rings_cpu.txt")
    measure.print_figure("cpu_seconds", cpu)
    measure.print_figure("cpu_seconds_per_clock", cpu / simulated_clocks)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--cpu"]:
            # called from the deck's control section, while ngspice still runs
            seconds = process_cpu_seconds(simulator_pid(os.getppid()))
            Path(sys.argv[2]).write_text(f"cpu_seconds {seconds:.3f}\n")
        else:
            main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError, IndexError, OSError) as error:
        sys.exit(f"rings_post: {error}")
