import math

import numpy as np

CODES_PER_VOLT = 3.2
MID_CODE = 4.0
FULL_SCALE_VOLTS = 1.0


class MeasureError(ValueError):
    pass


def _finite(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    return array


def sinc2_weights(count):
    """Triangular weights of a sinc2 (two cascaded box) filter across count codes."""
    if count < 2:
        raise MeasureError("a sinc2 mean needs two codes or more")
    first = count // 2
    weights = np.convolve(np.ones(first), np.ones(count - first + 1))
    return weights / weights.sum()


def sinc2_mean(codes, count=96):
    """Weighted mean of exactly count codes, the last ones given."""
    codes = _finite(codes, "codes", count)
    return float(np.dot(sinc2_weights(count), codes[-count:]))


def best_fit_line(x, y):
    x = _finite(x, "x", 2)
    y = _finite(y, "y", 2)
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} values and y has {y.size}")
    if np.ptp(x) == 0:
        raise MeasureError("x must hold two different values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def best_fit_deviation(x, y):
    """Largest distance of y from its least-squares line, with its sign."""
    slope, intercept = best_fit_line(x, y)
    residual = np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)
    return float(residual[np.argmax(np.abs(residual))])


def linearity_pct_span(x, y):
    """Largest deviation from the best-fit line, in % of the span of y."""
    y = _finite(y, "y", 2)
    span = np.ptp(y)
    if span == 0:
        raise MeasureError("y does not move, so it has no span")
    return 100 * abs(best_fit_deviation(x, y)) / span


def dc_transfer_figures(volts, codes, codes_per_volt=CODES_PER_VOLT):
    """Gain error, linearity and offset of mean codes against differential input volts.

    Linearity and offset are referred to the input through the fitted slope and given in
    % of the 1 V full-scale span.
    """
    slope, intercept = best_fit_line(volts, codes)
    if slope == 0:
        raise MeasureError("the codes do not follow the input")
    deviation = best_fit_deviation(volts, codes)
    return {
        "gain_error_pct": 100 * (slope / codes_per_volt - 1),
        "linearity_pct_fs": 100 * abs(deviation / slope) / FULL_SCALE_VOLTS,
        "offset_pct_fs": 100 * ((intercept - MID_CODE) / slope) / FULL_SCALE_VOLTS,
    }


def rising_crossings(time, values, threshold):
    """Times at which values rise through threshold, linearly interpolated."""
    time = _finite(time, "time", 2)
    values = _finite(values, "values", 2)
    if time.size != values.size:
        raise MeasureError("time and values differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_from_crossings(time, values, threshold, start=None, least=3):
    """Mean frequency from the first to the last rising crossing after start."""
    crossings = rising_crossings(time, values, threshold)
    if start is not None:
        crossings = crossings[crossings >= start]
    if crossings.size < least:
        raise MeasureError(f"{crossings.size} rising crossings, fewer than {least}")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def mean_power(time, current, volts, start, stop):
    """Mean of volts x current between start and stop, trapezoidal."""
    time = _finite(time, "time", 2)
    current = _finite(current, "current", 2)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    supplied = volts * np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (supplied[1:] + supplied[:-1]) / 2) / (stop - start))


def code_from_bits(bits, threshold):
    """Unsigned integers from rows of bit voltages, least significant bit first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or not np.all(np.isfinite(bits)):
        raise MeasureError("bits must be a finite two-dimensional array")
    return (bits > threshold).astype(int) @ (1 << np.arange(bits.shape[1]))


def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.size == 0 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1] if table.size else 0} columns under {len(header)} names")
    lower = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in lower]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return {name: table[:, lower.index(name.lower())] for name in names}


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")
