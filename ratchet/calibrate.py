import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ratchet import measure, runs, spice
from ratchet.measure import MeasureError

# start phases of cal_start within the CCO cycles, as fractions of a clock; make calibrate_phase
# runs the second one at tt, outside CI
PHASES_VARIABLE = "RATCHET_START_PHASES"


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    phases = tuple(float(phase) for phase in os.environ.get(PHASES_VARIABLE, "0").split(","))
    # the power row is judged at tt alone, so other corners stop soon after cal_done
    power = os.environ.get("SIGNOFF_CORNER") == "tt"

    def calibrate(item):
        index, phase = item
        found = runs.calibration_run(folder, header, netlist, vdd, phase, f"calibrate_run{index}", power)
        found["centre"] = runs.centre_run(folder, header, netlist, found["trim1"], found["trim2"], f"centre_run{index}")
        return found

    with ThreadPoolExecutor(len(phases)) as pool:
        calibrations = list(pool.map(calibrate, enumerate(phases)))

    for cco in (1, 2):
        measure.print_figure(f"cco{cco}_error_pct", max((runs.error_pct(found["centre"][cco]) for found in calibrations), key=abs))
    measure.print_figure("clocks", max(found["clocks"] for found in calibrations))
    if power:
        measure.print_figure("power_uw", calibrations[0]["power_uw"])
    measure.print_figure("trim1_code", calibrations[0]["trim1"])
    measure.print_figure("trim2_code", calibrations[0]["trim2"])
    measure.print_figure("seconds_per_clock", max(found["seconds_per_clock"] for found in calibrations))
    for phase, found in zip(phases, calibrations):
        print(f"start phase {phase}: trims {found['trim1']} and {found['trim2']} after {found['clocks']} clocks, "
              f"cco1 at {found['centre'][1] / 1e6:.4f} MHz, cco2 at {found['centre'][2] / 1e6:.4f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"calibrate: {error}")
