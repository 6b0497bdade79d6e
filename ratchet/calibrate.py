import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ratchet import measure, runs, spice
from ratchet.measure import MeasureError

# the second start phase at tt puts cal_start at another point of the CCO cycles
PHASES = {"tt": (0.0, 0.37)}


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    phases = PHASES.get(os.environ.get("SIGNOFF_CORNER", ""), (0.0,))

    with ThreadPoolExecutor(len(phases)) as pool:
        calibrations = list(pool.map(
            lambda item: runs.calibration_run(folder, header, netlist, vdd, item[1], f"calibrate_run{item[0]}"), enumerate(phases)))
        centres = list(pool.map(
            lambda item: runs.centre_run(folder, header, netlist, item[1]["trim1"], item[1]["trim2"], f"centre_run{item[0]}"),
            enumerate(calibrations)))

    for cco in (1, 2):
        measure.print_figure(f"cco{cco}_error_pct", max((runs.error_pct(centre[cco]) for centre in centres), key=abs))
    measure.print_figure("clocks", max(found["clocks"] for found in calibrations))
    measure.print_figure("power_uw", calibrations[0]["power_uw"])
    measure.print_figure("trim1_code", calibrations[0]["trim1"])
    measure.print_figure("trim2_code", calibrations[0]["trim2"])
    for phase, found, centre in zip(phases, calibrations, centres):
        print(f"start phase {phase}: trims {found['trim1']} and {found['trim2']} after {found['clocks']} clocks, "
              f"cco1 at {centre[1] / 1e6:.4f} MHz, cco2 at {centre[2] / 1e6:.4f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"calibrate: {error}")
