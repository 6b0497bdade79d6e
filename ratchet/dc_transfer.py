import os
import sys

from ratchet import loop, measure, runs, spice
from ratchet.measure import MeasureError


def main():
    header, netlist, folder = spice.signoff_files()
    trims = runs.calibration_run(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))
    measure.print_figure("trim1_code", trims["trim1"])
    measure.print_figure("trim2_code", trims["trim2"])
    loop.convert(loop.LEVELS, trims, "dc_point")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"dc_transfer: {error}")
