"""Loop gain of the gm's fold regulator, broken at one cascode gate, about five input points."""

import os
import re
import sys
from pathlib import Path

from ratchet import measure, spice

POINTS = (0.0, 0.354, -0.354, 0.5, -0.5)
CASCODE = "xcp"
GATE = "cascode_gate_p"
LINE = re.compile(r"^point (\S+) loop_db (\S+) unity_hz (\S+) phase_deg (\S+)\s*$", re.MULTILINE)


def broken(netlist):
    """The gm subcircuit with its p-side regulator loop opened at the cascode gate and an injection pin added.

    The gate is fed through a 1e9 H choke from the regulator output, so the operating point is kept, and a 1 F
    capacitor couples the test source in. The regulator output keeps its own compensation load.
    """
    lines = netlist.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+gm\s", line)]
    if len(starts) != 1:
        raise spice.SimulationError(f"the netlist holds {len(starts)} gm subcircuits, not one")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\s*\.ends", lines[index])), None)
    if end is None:
        raise spice.SimulationError("the gm subcircuit has no .ends")
    found = 0
    for index in range(start, end):
        fields = lines[index].split()
        if fields and fields[0].lower() == CASCODE:
            if len(fields) < 5 or fields[2] != GATE:
                raise spice.SimulationError(f"{CASCODE} is not gated by {GATE}: {lines[index]}")
            fields[2] = "loop_test"
            lines[index] = " ".join(fields)
            found += 1
    if found != 1:
        raise spice.SimulationError(f"found {found} devices named {CASCODE} in gm")
    lines[start] = lines[start].rstrip() + " injection"
    lines[end:end] = [f"lbreak {GATE} loop_test 1e9", "cbreak loop_test injection 1", "cw_loop_test loop_test vss 10f"]
    return "\n".join(lines)


def bench(vdd):
    lines = [f".param vdd={vdd}", "vdd vdd 0 {vdd}", "iref vdd iref 1u",
             "xbias vdd 0 iref icco1 icco2 igmn idac igmp bias",
             "vcco1 icco1 0 0.6", "vcco2 icco2 0 0.6", "vdac idac 0 1.0",
             "vdiff diff 0 0", "einp inp_src 0 vol='0.45 + v(diff)/2'", "einn inn_src 0 vol='0.45 - v(diff)/2'",
             "rinp inp_src inp 1k", "rinn inn_src inn 1k", "vcal cal 0 0",
             "xgm vdd 0 igmp igmn inp inn cal out1 out2 injection gm", "vinjection injection 0 dc 0 ac 1",
             "* cco input replicas at their mean currents",
             "iload load_ref 0 0.5u",
             "xlref load_ref load_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xlmean1 out1 load_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8",
             "xlmean2 out2 load_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9",
             "xl1a out1 out1 l1a 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "xl1b out1 out1 l1b 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "xr1a l1a 0 0 sky130_fd_pr__res_high_po_0p35 l=27", "xr1b l1b 0 0 sky130_fd_pr__res_high_po_0p35 l=27",
             "xl2a out2 out2 l2a 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xl2b out2 out2 l2b 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xr2a l2a 0 0 sky130_fd_pr__res_high_po_0p35 l=36", "xr2b l2b 0 0 sky130_fd_pr__res_high_po_0p35 l=36",
             ".control", "set num_threads=1", f"save xgm.{GATE} xgm.loop_test"]
    for point in POINTS:
        lines += [f"alter vdiff dc = {point}", "ac dec 40 1k 1g",
                  f"let loop = -v(xgm.{GATE}) / v(xgm.loop_test)",
                  "let loop_db = db(loop)", "let phase = 180 / pi * cph(loop)",
                  "meas ac unity when loop_db=0 fall=1", "meas ac margin find phase at=unity",
                  "let low = loop_db[0]",
                  f"echo \"point {point} loop_db $&low unity_hz $&unity phase_deg $&margin\"", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def figures(log):
    """Worst loop gain, unity-gain frequency and phase margin over the points found in a log."""
    found = {float(point): (float(gain), float(unity), float(phase)) for point, gain, unity, phase in LINE.findall(log)}
    missing = [point for point in POINTS if point not in found]
    if missing:
        raise measure.MeasureError(f"no loop result for input {', '.join(f'{point:g}' for point in missing)} V")
    gains, unities, phases = zip(*(found[point] for point in POINTS))
    margins = [180 + phase for phase in phases]
    return min(gains), min(unities), min(margins)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    opened = Path(folder) / "gm_loop_netlist.spice"
    opened.write_text(broken(Path(netlist).read_text()))
    finished = spice.run("gm_loop", bench(vdd), folder, header, opened)
    gain, unity, margin = figures(finished.log)
    measure.print_figure("loop_gain_db", gain)
    measure.print_figure("unity_mhz", unity / 1e6)
    measure.print_figure("phase_margin_deg", margin)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"gm_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
