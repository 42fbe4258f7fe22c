"""Independent check of the density bench of the transistor-level modulator.

Usage: density.py table
       density.py RECORD LOOP_RECORD [--offset-v V]

table: runs the ideal Boser-Wooley loop (gains 1/2 and 1/2, both
integrators reset, 64 start-up and 512 counted cycles, input 3/8 of full
scale) and reproduces the count table of the design review's DR-10: 352
ones with no input error, 351 at +1.7e-6 and -9.6e-6 of full scale, 353 at
+1.6e-4, and 30 of 120 errors from 1e-7 to 3.2e-3 in both signs off 352.

RECORD: a density_record.txt of the bench. The count of ones, error_pct
and the implied input error delta are recomputed from its bits and the
first integrator's states, and must match what the bench printed, or the
check fails. Then a linear loop runs the same cycles with each
integrator's leak and gain from LOOP_RECORD (the `loop` bench's record of
the same corner: p1, g1, p2, g2 from the OTA's gain in the integrator's
phase 2, with C1, C2 and the summing node's capacitance) and the first
OTA's input offset (--offset-v, 0 by default). The gain in that record
holds the 1/(fs Cs) load of the clocked CMFB, which a settled integrator
does not see at the end of its phase, so the OTA's own gain lies between
it and infinity: the model's delta is taken at the record's leak and at
no leak, and the band between them is widened by SIM_TOL, the transient's
own tolerance. The bench's delta must lie in that band. Prints PASS, FAIL:
and the reason (exit 1), or MISS: when only the model's band is missed
(exit 3), which tests/misses lists.
"""

import sys

import numpy as np

IDEAL_TABLE = ((0.0, 352), (1.7e-6, 351), (-9.6e-6, 351), (1.6e-4, 353))
SWEEP_MISSES = 30
STARTUP = 64
COUNTED = 512
INPUT = 0.375

# The transient's own tolerance on delta, in full-scale units: the
# density bench at tt moved delta from 3.72e-5 to 3.01e-5 when the
# transient's reltol went from 1e-3 to 1e-4 (doc/modulator.md)
SIM_TOL = 1e-5

# The record holds the bench's figures at full precision, so the
# recomputed ones must agree to rounding
PRINTED_REL = 1e-9
PRINTED_ABS = 1e-12

RECORD_KEYS = ("vref_v", "a1", "input", "reset", "startup", "ones", "counted", "expected_ones",
               "mean", "error_pct", "u1_first_v", "u1_last_v", "delta_u1_v", "delta")
LOOP_KEYS = ("p1", "g1", "p2", "g2", "vref_v")


class CaseError(Exception):
    pass


def loop(x, p1=1.0, g1=0.5, p2=1.0, g2=0.5, startup=STARTUP, counted=COUNTED, offset=0.0):
    """Count of ones and the first integrator's change over the counted cycles.

    x and offset in full-scale units; the comparator takes y = +1 at u2 >= 0.
    """
    u1 = u2 = 0.0
    ones = 0
    first = None
    for cycle in range(startup + counted):
        if cycle == startup:
            first = u1
        y = 1.0 if u2 >= 0.0 else -1.0
        if cycle >= startup and y > 0:
            ones += 1
        u1, u2 = p1 * u1 + g1 * (x + offset - y), p2 * u2 + g2 * (u1 - y)
    return ones, u1 - first


def implied_delta(ones, change, counted, x, a1):
    """delta = (n - N (1 + x) / 2 + delta_u1 / (2 a1)) / (N / 2), in full-scale units."""
    return (ones - counted * (1.0 + x) / 2.0 + change / (2.0 * a1)) / (counted / 2.0)


def table():
    failures = []
    for error, expected in IDEAL_TABLE:
        ones, _ = loop(INPUT + error)
        print(f"ideal loop, input error {error:+.2e}: {ones} ones (DR-10: {expected})")
        if ones != expected:
            failures.append(f"{ones} ones at {error:+.2e}, DR-10 gives {expected}")
    magnitudes = np.logspace(-7, np.log10(3.2e-3), 60)
    misses = sum(loop(INPUT + sign * magnitude)[0] != 352 for magnitude in magnitudes for sign in (1, -1))
    print(f"ideal loop, 120 errors from 1e-7 to 3.2e-3 in both signs: {misses} off 352 (DR-10: {SWEEP_MISSES})")
    if misses != SWEEP_MISSES:
        failures.append(f"{misses} of 120 errors off 352, DR-10 gives {SWEEP_MISSES}")
    return failures


def read_fields(path, keys, text_keys=()):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error.strerror}")
    fields = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, rest = line.partition(" ")
        if key in fields:
            raise CaseError(f"{path} line {number}: key '{key}' given twice")
        fields[key] = rest.strip()
    result = {}
    for key in keys:
        if key not in fields:
            raise CaseError(f"{path} has no {key}")
        try:
            value = float(fields[key])
        except ValueError:
            raise CaseError(f"{path}: {key} '{fields[key]}' is not a number")
        if not np.isfinite(value):
            raise CaseError(f"{path}: {key} is not finite")
        result[key] = value
    for key in text_keys:
        if key not in fields:
            raise CaseError(f"{path} has no {key}")
        result[key] = fields[key]
    return result


def close(a, b):
    return abs(a - b) <= PRINTED_REL * max(abs(a), abs(b)) + PRINTED_ABS


def check_record(record_path, loop_path, offset_v):
    record = read_fields(record_path, RECORD_KEYS, ("bits",))
    figures = read_fields(loop_path, LOOP_KEYS)
    bits = record["bits"]
    if not bits or set(bits) - {"0", "1"}:
        raise CaseError("the bits are not a string of 0 and 1")
    counted = len(bits)
    if counted != record["counted"]:
        raise CaseError(f"{counted} bits against {record['counted']:g} counted cycles")
    if counted != COUNTED:
        raise CaseError(f"{counted} counted bits, the row counts {COUNTED}")
    if record["startup"] != STARTUP:
        raise CaseError(f"{record['startup']:g} start-up cycles, the model runs {STARTUP}")
    if record["input"] != INPUT:
        raise CaseError(f"input {record['input']:g}, the row's is {INPUT}")
    if abs(record["vref_v"] - figures["vref_v"]) > 1e-9:
        raise CaseError(f"VREF {record['vref_v']:g} V in the density record, {figures['vref_v']:g} V in the loop record")

    # The bench's figures from its own bits and states
    ones = bits.count("1")
    vref = record["vref_v"]
    mean = (2.0 * ones - counted) / counted
    error_pct = abs(mean - INPUT) / INPUT * 100.0
    change = record["u1_last_v"] - record["u1_first_v"]
    delta = implied_delta(ones, change / vref, counted, INPUT, record["a1"])
    failures = []
    if ones != record["ones"]:
        failures.append(f"{ones} ones in the bits, the bench printed {record['ones']:g}")
    for name, value in (("error_pct", error_pct), ("delta_u1_v", change), ("delta", delta), ("mean", mean)):
        if not close(value, record[name]):
            failures.append(f"{name} {value:.9g} from the bits, the bench printed {record[name]:.9g}")

    # The model's delta at the record's leak and at none
    offset = offset_v / vref
    ones_model, change_model = loop(INPUT, figures["p1"], figures["g1"], figures["p2"], figures["g2"], offset=offset)
    model = implied_delta(ones_model, change_model, counted, INPUT, record["a1"])
    ones_free, change_free = loop(INPUT, 1.0, figures["g1"], 1.0, figures["g2"], offset=offset)
    free = implied_delta(ones_free, change_free, counted, INPUT, record["a1"])
    low, high = min(model, free) - SIM_TOL, max(model, free) + SIM_TOL
    print(f"bench: {ones} ones, error {error_pct:.4f}%, delta {delta:+.4e}; model: {ones_model} ones,"
          f" delta {model:+.4e} at the record's leak, {free:+.4e} at none; band {low:+.4e} to {high:+.4e}")
    misses = []
    if not low <= record["delta"] <= high:
        misses.append(f"the bench's delta {record['delta']:+.4e} lies outside the model's band {low:+.4e} to {high:+.4e}")
    return failures, misses


def main(argv):
    misses = []
    if len(argv) == 2 and argv[1] == "table":
        failures = table()
    elif len(argv) in (3, 5):
        offset_v = 0.0
        if len(argv) == 5:
            if argv[3] != "--offset-v":
                print(__doc__, file=sys.stderr)
                return 2
            try:
                offset_v = float(argv[4])
            except ValueError:
                print(f"FAIL: offset '{argv[4]}' is not a number")
                return 1
            if not np.isfinite(offset_v):
                print(f"FAIL: offset '{argv[4]}' is not finite")
                return 1
        try:
            failures, misses = check_record(argv[1], argv[2], offset_v)
        except CaseError as error:
            print(f"FAIL: {error}")
            return 1
    else:
        print(__doc__, file=sys.stderr)
        return 2
    if failures:
        for failure in failures:
            print(f"FAIL: {failure}")
        return 1
    if misses:
        for miss in misses:
            print(f"MISS: {miss}")
        return 3
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
