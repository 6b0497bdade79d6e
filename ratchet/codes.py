import numpy as np

from ratchet import measure
from ratchet.measure import MeasureError

LEVELS = (-0.25, 0.0, 0.25)
CODES = 96
SETTLE = 8
BITS = ["v(code0)", "v(code1)", "v(code2)"]


def clock_samples(columns, lead=5e-9):
    """Code, overrange and input at each rising clock edge, taken just before the edge."""
    time, clock = columns["time"], columns["v(clk)"]
    threshold = 0.5 * np.max(clock)
    edges = measure.rising_crossings(time, clock, threshold)
    edges = edges[edges - lead > time[0]]
    if edges.size < 2:
        raise MeasureError("the clock never runs")
    at = edges - lead
    bits = np.column_stack([np.interp(at, time, columns[name]) for name in BITS])
    return {
        "edges": edges,
        "code": measure.code_from_bits(bits, threshold),
        "overrange": np.interp(at, time, columns["v(overrange)"]) > threshold,
        "input": np.interp(at, time, columns["v(inp)"] - columns["v(inn)"]),
    }


def level_windows(inputs, levels=LEVELS, codes=CODES, settle=SETTLE, tolerance=5e-3):
    """Index ranges of the last codes clocks of each input level's contiguous run."""
    windows = {}
    for level in levels:
        inside = np.abs(inputs - level) < tolerance
        if not inside.any():
            raise MeasureError(f"the input never sits at {level:+.3f} V")
        last = np.nonzero(inside)[0][-1]
        first = last
        while first > 0 and inside[first - 1]:
            first -= 1
        if last - first + 1 < codes + settle:
            raise MeasureError(f"only {last - first + 1} clocks at {level:+.3f} V, fewer than {codes + settle}")
        windows[level] = (last + 1 - codes, last + 1)
    return windows


def xor_duty(columns, edges, threshold):
    """Share of each clock period in which the coupling switch is on."""
    time, high = columns["time"], (columns["v(xcore.cpl)"] > threshold).astype(float)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * high[:-1])))
    on = np.interp(edges, time, cumulative)
    return np.diff(on) / np.diff(edges)


def summarize(columns, levels, release=None):
    """Per input level: sinc2 mean of its last codes, over-range clocks and XOR duty range.

    With release, the time at which the bias bypass opened, each window must start SETTLE clocks after it.
    """
    samples = clock_samples(columns)
    windows = level_windows(samples["input"], levels=levels)
    if release is not None:
        period = np.median(np.diff(samples["edges"]))
        for level, (first, _) in windows.items():
            if samples["edges"][first] < release + SETTLE * period:
                raise MeasureError(f"the codes at {level:+.3f} V start before {SETTLE} clocks after the bypass opened")
    duty = xor_duty(columns, samples["edges"], 0.5 * np.max(columns["v(clk)"]))
    found = {}
    for level, (first, last) in windows.items():
        found[level] = {
            "code": measure.sinc2_mean(samples["code"][first:last], CODES),
            "overrange": int(samples["overrange"][first:last].sum()),
            "duty_min": float(duty[first:last - 1].min()),
            "duty_max": float(duty[first:last - 1].max()),
        }
    return found
