import sys
from concurrent.futures import ThreadPoolExecutor

from ratchet import measure, runs, spice
from ratchet.measure import MeasureError

LEVELS = (-0.25, 0.0, 0.25)

# codes nearest 16.384 MHz from the trim bench at tt
TRIMS = {"trim1": 15, "trim2": 16}


def convert(levels, trims, name):
    """Each DC level in its own ngspice run, all at once, and the transfer figures of their sinc2 means."""
    header, netlist, folder = spice.signoff_files()
    with ThreadPoolExecutor(len(levels)) as pool:
        points = list(pool.map(
            lambda item: runs.dc_point(folder, header, netlist, trims["trim1"], trims["trim2"], item[1], f"{name}{item[0]}"),
            enumerate(levels)))
    figures = measure.dc_transfer_figures(levels, [point["code"] for point in points])
    for name in ("gain_error_pct", "linearity_pct_fs", "offset_pct_fs"):
        measure.print_figure(name, figures[name])
    for level, point in zip(levels, points):
        print(f"{level:+.3f} V: sinc2 mean code {point['code']:.4f}, duty {point['duty_min']:.3f} to {point['duty_max']:.3f}, "
              f"{point['overrange']} over-range clocks")
    measure.print_figure("duty_min", min(point["duty_min"] for point in points))
    measure.print_figure("duty_max", max(point["duty_max"] for point in points))
    measure.print_figure("integrator_peak_cycles", max(2 * abs(point[key] - 0.5) for point in points for key in ("duty_min", "duty_max")))
    measure.print_figure("overrange_clocks", sum(point["overrange"] for point in points))
    measure.print_figure("seconds_per_clock", max(point["seconds_per_clock"] for point in points))
    return points


if __name__ == "__main__":
    try:
        convert(LEVELS, TRIMS, "dc_point")
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"loop: {error}")
