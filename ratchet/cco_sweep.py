"""CCO1 trimmed to 16.384 MHz, then swept over 0.5 to 1.5 times its core current."""

import os
import sys

import numpy as np

from ratchet import measure, spice

TARGET_HZ = 16.384e6
KEEP_LIMIT = 129 / 128
IB_AMPS = 1e-6
IN_AMPS = 3e-6
SCALES = np.linspace(0.5, 1.5, 9)
CYCLES = 100
SETTLE = 0.5e-6
STEP = "1n"


def trim_search(frequency_at):
    """Binary search from the msb, keeping a bit while the frequency is at most 129/128 of the target."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if frequency_at(trial) <= KEEP_LIMIT * TARGET_HZ:
            code = trial
    return code


def span_for(frequency):
    """Simulated time for the settling plus a margin over CYCLES periods at a frequency not below the one given."""
    if not frequency > 0:
        raise measure.MeasureError(f"no usable frequency estimate: {frequency}")
    return SETTLE + 1.1 * (CYCLES + 2) / frequency


def frequency_of(path, threshold):
    """Mean frequency over every rising edge after settling, at least CYCLES periods."""
    columns = measure.read_columns(path, ["time", "v(out)"])
    return measure.frequency_from_crossings(columns["time"], columns["v(out)"], threshold, start=SETTLE,
                                            least=CYCLES + 1)


def bench(vdd, code, points):
    """Deck body: cco1 at one trim code, one transient per (scale, span, file) point."""
    bits = "\n".join(f"vt{bit} tb{bit} 0 {vdd * ((code >> bit) & 1)}\nrt{bit} tb{bit} t{bit} 1k" for bit in range(5))
    lines = [f".param vdd={vdd}", "vsupply vdd 0 {vdd}", bits,
             f"iib 0 ib {IB_AMPS}", "rib ib 0 1g", f"iin 0 in {IN_AMPS}", "rin in 0 1g",
             "xcco1 vdd 0 ib in t0 t1 t2 t3 t4 vdd out cco1",
             "* the phase block's clock buffer input and its wire",
             "cw_out out 0 12f", "cw_in in 0 25f",
             ".ic v(xcco1.d1)=1.0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out)"]
    for scale, span, name in points:
        lines += [f"alter iib dc = {scale * IB_AMPS:.6g}", f"alter iin dc = {scale * IN_AMPS:.6g}",
                  f"tran {STEP} {span:.4g}", f"wrdata {name} v(out)"]
    lines += [".endc"]
    return "\n".join(lines)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = {}
    estimate = [8e6]

    def frequency_at(code):
        if code not in found:
            name = f"search_{code:02d}"
            spice.run(name, bench(vdd, code, [(1.0, span_for(0.75 * estimate[0]), f"{name}.txt")]), folder, header, netlist)
            found[code] = estimate[0] = frequency_of(folder / f"{name}.txt", vdd / 2)
            print(f"search code {code}: {found[code] / 1e6:.4f} MHz")
        return found[code]

    code = trim_search(frequency_at)
    calibrated = frequency_at(code)
    points = [(scale, span_for(0.8 * scale * calibrated), f"sweep_{index}.txt") for index, scale in enumerate(SCALES)]
    spice.run("sweep", bench(vdd, code, points), folder, header, netlist)
    frequencies = [frequency_of(folder / name, vdd / 2) for _, _, name in points]

    print("core current driven through ib and in together, in proportion: "
          f"ib = scale x {IB_AMPS * 1e6:g} uA, in = scale x {IN_AMPS * 1e6:g} uA")
    for scale, frequency in zip(SCALES, frequencies):
        print(f"scale {scale:.3f}: {frequency / 1e6:.4f} MHz")
    measure.print_figure("cco1_code", code)
    measure.print_figure("cco1_calibrated_mhz", calibrated / 1e6)
    measure.print_figure("linearity_pct_span", measure.linearity_pct_span(SCALES, frequencies))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"cco_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
