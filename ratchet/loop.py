import sys
from concurrent.futures import ThreadPoolExecutor

from ratchet import measure, runs, spice
from ratchet.measure import MeasureError

LEVELS = (-0.25, 0.0, 0.25)
FULL_SCALE = 0.5

# codes found at tt by the reduced-deck trim search of the dc_transfer bench
TRIMS = {"trim1": 16, "trim2": 15}


def convert(levels, trims, name, extra=()):
    """Each DC level in its own ngspice run, all at once, and the transfer figures of the levels' sinc2 means."""
    header, netlist, folder = spice.signoff_files()
    everything = (*levels, *extra)
    with ThreadPoolExecutor(len(everything)) as pool:
        points = dict(zip(everything, pool.map(
            lambda item: runs.dc_point(folder, header, netlist, trims["trim1"], trims["trim2"], item[1], f"{name}{item[0]}"),
            enumerate(everything))))
    figures = measure.dc_transfer_figures(levels, [points[level]["code"] for level in levels])
    for figure in ("gain_error_pct", "linearity_pct_fs", "offset_pct_fs"):
        measure.print_figure(figure, figures[figure])
    for level, point in points.items():
        print(f"{level:+.3f} V: sinc2 mean code {point['code']:.4f}, duty {point['duty_min']:.3f} to {point['duty_max']:.3f}, "
              f"{point['overrange']} over-range clocks, {point['cpu_seconds']:.0f} s of CPU")
    inside = [points[level] for level in levels]
    measure.print_figure("duty_min", min(point["duty_min"] for point in inside))
    measure.print_figure("duty_max", max(point["duty_max"] for point in inside))
    measure.print_figure("integrator_peak_cycles",
                         max(2 * abs(point[key] - 0.5) for point in inside for key in ("duty_min", "duty_max")))
    measure.print_figure("overrange_clocks", sum(point["overrange"] for point in inside))
    measure.print_figure("seconds_per_clock", max(point["seconds_per_clock"] for point in points.values()))
    measure.print_figure("cpu_seconds", sum(point["cpu_seconds"] for point in points.values()))
    return points


def main():
    points = convert(LEVELS, TRIMS, "dc_point", extra=(FULL_SCALE,))
    measure.print_figure("full_scale_code", points[FULL_SCALE]["code"])
    measure.print_figure("full_scale_overrange_clocks", points[FULL_SCALE]["overrange"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"loop: {error}")
