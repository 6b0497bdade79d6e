import re

from ratchet import spice

TARGET_HZ = 16.384e6


def logic_constant(name):
    """An integer localparam of the calibration logic, so the benches follow the RTL."""
    found = re.findall(rf"localparam int {name} = (\d+);", (spice.ROOT / "rtl" / "ratchet_logic.sv").read_text())
    if len(found) != 1:
        raise spice.SimulationError(f"rtl/ratchet_logic.sv sets {name} {len(found)} times, not once")
    return int(found[0])


def keep_limit_hz(code16_hz):
    """Highest frequency at which the search keeps a bit: 128 counts plus half a step of the code-16 count."""
    return TARGET_HZ + logic_constant("HALF_STEP_256") / 256 * code16_hz


def search(frequencies_at, count):
    """The logic's binary search from the msb for count CCOs at once, on frequencies in place of counts.

    frequencies_at(codes) returns each CCO's frequency at its trim code. The first trial is code 16, whose
    frequency sets each CCO's half step for every later bit.
    """
    codes = [0] * count
    limits = [None] * count
    for bit in range(4, -1, -1):
        trial = [code | (1 << bit) for code in codes]
        measured = frequencies_at(tuple(trial))
        for index in range(count):
            if limits[index] is None:
                limits[index] = keep_limit_hz(measured[index])
            if measured[index] <= limits[index]:
                codes[index] = trial[index]
    return codes


def trim_search(frequency_at):
    """One CCO's code from frequency_at(code)."""
    return search(lambda codes: (frequency_at(codes[0]),), 1)[0]
