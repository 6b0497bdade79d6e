import sys

from ratchet import loop, measure, runs, spice
from ratchet.measure import MeasureError


def main():
    header, netlist, folder = spice.signoff_files()
    found = runs.trim_search(folder, header, netlist)
    measure.print_figure("trim1_code", found["trim1"])
    measure.print_figure("trim2_code", found["trim2"])
    for cco in (1, 2):
        measure.print_figure(f"cco{cco}_error_pct", runs.error_pct(found["centre"][cco]))
    loop.convert(loop.LEVELS, found, "dc_point")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"dc_transfer: {error}")
