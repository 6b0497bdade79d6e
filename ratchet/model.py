import os
import re
import sys
from pathlib import Path

import numpy as np

from ratchet import blocks, measure, runs, sndr, spice, trims
from ratchet.measure import MeasureError

BENCHES = spice.ROOT / "benches"
BINARY = spice.ROOT / "build" / "model" / "model_run"

CLOCK_HZ = sndr.SAMPLE_HZ
RECORD = sndr.RECORD
TONE_HZ = sndr.TONE_HZ
BAND_HZ = sndr.BAND_HZ
AMPLITUDE_V = 0.5 * 10 ** (-3 / 20)
SETTLE_CLOCKS = 256

# the longer sweeps of make model_sweeps
SWEEP_LEVELS_DBFS = np.arange(-80.0, 0.1, 5.0)
SWEEP_VOLTS = np.linspace(-0.6, 0.6, 101)
SWEEP_DC_CLOCKS = 4096

# fixed units of each trim, from the cells
TRIM_UNITS = {1: 24, 2: 22}
# the cco input's mirror lag, the cco_input bench's figure at tt (87 to 91 ns over the corners)
INPUT_TAU_S = 88e-9

STEP = "1n"
SETTLE_S = 0.5e-6
SEARCH_CYCLES = runs.SEARCH_CYCLES
CURVE_CYCLES = 100
# four points fix each cubic, over about the input swing of a -3 dBFS tone; cco2's gain is three times cco1's
OFFSETS_A = {1: (-1.5e-6, -0.5e-6, 0.5e-6, 1.5e-6), 2: (-0.75e-6, -0.25e-6, 0.25e-6, 0.75e-6)}
COLUMNS = ["time", "v(cco1_out)", "v(cco2_out)"]


def span_for(frequency, cycles):
    if not frequency > 0:
        raise MeasureError(f"no usable frequency estimate: {frequency}")
    return SETTLE_S + 1.1 * (cycles + 2) / frequency


def cco_deck(trim1, trim2, points):
    """Both ccos at their codes, one transient per (in1, in2, span, file) point."""
    lines = [runs.with_params(spice.inline(BENCHES / "model_cco.sp"), trim1=trim1, trim2=trim2),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "save " + " ".join(COLUMNS[1:])]
    for in1, in2, span, name in points:
        lines += [f"alter iin1 dc = {in1:.6g}", f"alter iin2 dc = {in2:.6g}",
                  f"tran {STEP} {span:.4g} 0 {STEP}", f"wrdata {name} " + " ".join(COLUMNS[1:])]
    lines.append(".endc")
    return "\n".join(lines)


def read_point(path, vdd, cycles):
    """Each cco's mean frequency after settling."""
    columns = measure.read_columns(path, COLUMNS)
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    time_s = columns["time"][keep]
    found = {}
    for cco in (1, 2):
        edges = measure.rising_crossings(time_s, columns[f"v(cco{cco}_out)"][keep], vdd / 2)
        edges = edges[edges >= SETTLE_S]
        if edges.size < cycles + 1:
            raise MeasureError(f"{path}: cco{cco} has {edges.size} rising edges after settling, fewer than {cycles + 1}")
        found[cco] = (edges.size - 1) / (edges[-1] - edges[0])
    return found


def cubic_about(offsets, frequencies):
    """f0, k1, k2 and k3 of f = f0 + k1 d + k2 d^2 + k3 d^3, least squares over the offsets d."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.size < 4 or offsets.size != frequencies.size or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a cubic needs four finite points or more")
    scale = np.max(np.abs(offsets))
    k3, k2, k1, f0 = np.polyfit(offsets / scale, frequencies, 3)
    return {"f0": f0, "k1": k1 / scale, "k2": k2 / scale ** 2, "k3": k3 / scale ** 3}


def calibration_currents(gm, dac):
    """Mean current into each cco input during calibration: the shorted gm, two of the four units and
    the standing current, and for cco2 half the coupling current."""
    return {1: dac["stand1_a"] + gm["gm1_cal_a"] + 0.5 * sum(dac["unit1_a"]),
            2: dac["stand2_a"] + gm["gm2_cal_a"] + 0.5 * sum(dac["unit2_a"]) + 0.5 * dac["cpl_a"]}


def run_points(folder, header, netlist, name, trim1, trim2, points):
    """One deck of both ccos at their codes in its own folder, one transient per (in1, in2, span, file)
    point; the folder and the CPU seconds."""
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    finished = spice.run(name, cco_deck(trim1, trim2, [(a, b, s, place / f) for a, b, s, f in points]), place, header,
                         netlist)
    return place, finished.cpu_seconds


def search_codes(folder, header, netlist, vdd, currents):
    """The logic's trim search for both ccos at once at the given input currents, a short run a trial; the
    codes, each trial's pair of frequencies and the CPU seconds."""
    searched = {}
    estimate = [0.6 * trims.TARGET_HZ]
    cpu = []

    def frequencies(trial):
        place, seconds = run_points(folder, header, netlist, f"search_{trial[0]:02d}_{trial[1]:02d}", *trial,
                                    [(currents[1], currents[2], span_for(estimate[0], SEARCH_CYCLES), "point.txt")])
        cpu.append(seconds)
        point = read_point(place / "point.txt", vdd, SEARCH_CYCLES)
        searched[trial] = (point[1], point[2])
        estimate[0] = 0.7 * min(min(pair) for pair in searched.values())
        return searched[trial]

    codes = tuple(trims.search(frequencies, 2))
    return codes, searched, sum(cpu)


def cco_runs(folder, header, netlist, vdd, currents, codes=None):
    """The trim search at the calibration currents, unless codes are given, then each cco's cubic about them."""
    searched, cpu = {}, 0.0
    if codes is None:
        codes, searched, cpu = search_codes(folder, header, netlist, vdd, currents)
    centre = searched.get(tuple(codes), (0.75 * trims.TARGET_HZ,) * 2)
    span = span_for(0.85 * min(centre), CURVE_CYCLES)
    points = [(currents[1] + OFFSETS_A[1][index], currents[2] + OFFSETS_A[2][index], span, f"curve_{index}.txt")
              for index in range(len(OFFSETS_A[1]))]
    place, seconds = run_points(folder, header, netlist, f"curve_{codes[0]:02d}_{codes[1]:02d}", *codes, points)
    read = [read_point(place / f"curve_{index}.txt", vdd, CURVE_CYCLES) for index in range(len(points))]
    found = {"codes": tuple(codes), "cpu_seconds": cpu + seconds}
    for cco in (1, 2):
        found[cco] = cubic_about(OFFSETS_A[cco], [point[cco] for point in read])
        found[cco]["i0"] = currents[cco]
        found[cco]["curve_hz"] = [point[cco] for point in read]
    return found


def parameters(gm, dac, noise, ccos, temp_c, seed):
    """The model's parameter set, in SI units, by the names model/ratchet_analog.sv reads."""
    values = {"clock_hz": CLOCK_HZ}
    for index in range(4):
        values[f"gm1_a{index}"] = gm["gm1"][index]
        values[f"gm2_a{index}"] = gm["gm2"][index]
        values[f"unit1_a{index}"] = dac["unit1_a"][index]
        values[f"unit2_a{index}"] = dac["unit2_a"][index]
        values[f"charge1_c{index}"] = dac["charge1_c"][index]
        values[f"charge2_c{index}"] = dac["charge2_c"][index]
    values.update(gm1_cal_a=gm["gm1_cal_a"], gm2_cal_a=gm["gm2_cal_a"], stand1_a=dac["stand1_a"],
                  stand2_a=dac["stand2_a"], cpl_a=dac["cpl_a"])
    for cco in (1, 2):
        curve = ccos[cco]
        values.update({f"cco{cco}_code": ccos["codes"][cco - 1], f"cco{cco}_f0_hz": curve["f0"],
                       f"cco{cco}_i0_a": curve["i0"], f"cco{cco}_k1": curve["k1"],
                       f"cco{cco}_k2": curve["k2"], f"cco{cco}_k3": curve["k3"], f"cco{cco}_tau_s": INPUT_TAU_S,
                       f"cco{cco}_units": TRIM_UNITS[cco]})
    values.update(gm_noise_vrms=noise["gm_noise_vrms"], kn_per_v=noise["kn_per_v"], core_a=noise["core_a"],
                  temp_c=temp_c, jitter_s=noise["jitter_s"], seed=seed)
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"model parameter {name} is not a finite number")
    return values


def write_parameters(path, values):
    Path(path).write_text("".join(f"{name} {value:.10g}\n" for name, value in values.items()))


def run_model(folder, values, name, minutes=10, **plusargs):
    """One model run with the trims as pins; its codes, printed figures and CPU time."""
    if not BINARY.is_file():
        raise spice.SimulationError(f"the model image {BINARY} is missing: run make model")
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    write_parameters(place / "params.txt", values)
    command = [str(BINARY), f"+params={place / 'params.txt'}", f"+codes={place / 'codes.txt'}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    returncode, cpu_seconds = spice.supervise(command, place, place / "model.log", minutes, f"the model run {name}")
    text = (place / "model.log").read_text(errors="replace")
    if returncode or re.search(r"(?im)fatal|error", text):
        raise spice.SimulationError(f"the model run {name} failed; see {place / 'model.log'}")
    figures = spice.values(text)
    for key in ("integrator_peak_cycles", "overrange_clocks"):
        if key not in figures:
            raise MeasureError(f"the model run {name} printed no {key}")
    codes = np.loadtxt(place / "codes.txt", ndmin=1)
    figures["cpu_seconds"] = cpu_seconds
    return codes, figures


def quiet(values):
    """The same parameters with every noise source off, as the transistors run in a transient."""
    return {**values, "gm_noise_vrms": 0.0, "kn_per_v": 0.0, "jitter_s": 0.0}


def dc_means(folder, values, levels, trims_used, clocks=4096, name="dc"):
    """Mean code of the noiseless model at each DC level, over clocks after settling."""
    means = {}
    for index, level in enumerate(levels):
        codes, _ = run_model(folder, quiet(values), f"{name}{index}", dc=f"{level:.6g}", clocks=clocks,
                             settle=SETTLE_CLOCKS, trim1=trims_used[0], trim2=trims_used[1])
        if codes.size != clocks:
            raise MeasureError(f"the model wrote {codes.size} codes at {level:+.3f} V, not {clocks}")
        means[level] = float(np.mean(codes))
    return means


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    gm = blocks.gm_transfer(folder, header, netlist, vdd)
    dac = blocks.dac_units(folder, header, netlist, vdd)
    noise = blocks.noise(folder, header, netlist, vdd)
    ccos = cco_runs(folder, header, netlist, vdd, calibration_currents(gm, dac))
    values = parameters(gm, dac, noise, ccos, temp_c, seed)

    # block figures
    for cco in (1, 2):
        measure.print_figure(f"trim{cco}_code", ccos["codes"][cco - 1])
        measure.print_figure(f"cco{cco}_centre_mhz", ccos[cco]["f0"] / 1e6)
        measure.print_figure(f"cco{cco}_gain_mhz_per_ua", ccos[cco]["k1"] / 1e12)
        measure.print_figure(f"cco{cco}_linearity_pct_span",
                             measure.linearity_pct_span(np.asarray(OFFSETS_A[cco]) * 1e6, ccos[cco]["curve_hz"]))
        measure.print_figure(f"cco{cco}_calibration_ua", ccos[cco]["i0"] * 1e6)
    measure.print_figure("gm1_ua_per_v", gm["gm1"][1] * 1e6)
    measure.print_figure("gm2_ua_per_v", gm["gm2"][1] * 1e6)
    measure.print_figure("gm_hd3_db", gm["hd3_db"])
    measure.print_figure("unit1_spread_pct", 100 * np.ptp(dac["unit1_a"]) / np.mean(dac["unit1_a"]))
    measure.print_figure("gm_noise_uvrms", noise["gm_noise_vrms"] * 1e6)
    measure.print_figure("kn_per_v", noise["kn_per_v"])
    measure.print_figure("jitter_ps", noise["jitter_s"] * 1e12)

    # the model at -3 dBFS
    codes, figures = run_model(folder, values, "sine", clocks=RECORD, settle=SETTLE_CLOCKS,
                               amplitude=f"{AMPLITUDE_V:.6g}", tone=f"{TONE_HZ:g}",
                               trim1=ccos["codes"][0], trim2=ccos["codes"][1])
    measure.print_figure("sndr_db", sndr.sndr_db(codes, CLOCK_HZ, TONE_HZ, BAND_HZ, RECORD))
    measure.print_figure("integrator_peak_cycles", figures["integrator_peak_cycles"])
    measure.print_figure("overrange_clocks", figures["overrange_clocks"])
    measure.print_figure("model_cpu_seconds", figures["cpu_seconds"])
    measure.print_figure("cco_cpu_seconds", ccos["cpu_seconds"])
    if os.environ.get("RATCHET_MODEL_SWEEPS"):
        sweeps(Path(folder) / "sweeps", values, ccos["codes"], codes)


def sweeps(place, values, codes_used, sine_codes):
    """SNDR against input level and the DC transfer, each point a model run, written as text columns."""
    place.mkdir(parents=True, exist_ok=True)
    np.savetxt(place / "spectrum.txt", sine_codes, fmt="%d")
    rows = []
    for level in SWEEP_LEVELS_DBFS:
        codes, _ = run_model(place, values, f"level{level:+.0f}", clocks=RECORD, settle=SETTLE_CLOCKS,
                             amplitude=f"{0.5 * 10 ** (level / 20):.6g}", tone=f"{TONE_HZ:g}",
                             trim1=codes_used[0], trim2=codes_used[1])
        try:
            rows.append((level, sndr.sndr_db(codes, CLOCK_HZ, TONE_HZ, BAND_HZ, RECORD)))
        except MeasureError as error:
            print(f"{level:+.0f} dBFS: no SNDR ({error})")
    np.savetxt(place / "levels.txt", rows, fmt="%.2f", header="level_dbfs sndr_db")
    means = []
    for index, volts in enumerate(SWEEP_VOLTS):
        codes, _ = run_model(place, values, f"dc{index:03d}", clocks=SWEEP_DC_CLOCKS, settle=SETTLE_CLOCKS,
                             dc=f"{volts:.6g}", trim1=codes_used[0], trim2=codes_used[1])
        means.append((volts, float(np.mean(codes))))
    np.savetxt(place / "dc.txt", means, fmt="%.6f", header="input_v mean_code")
    print(f"sweeps written to {place}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
