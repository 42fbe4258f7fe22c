"""Independent check of the loop budget's simulated SQNR."""

import sys

import numpy as np

KEYS = ("record", "records", "startup", "tone_bin", "band_bin", "gains", "dbfs",
        "sweep", "bits", "power")
PEAK_BAR_DB = 1.0
BIN_TOLERANCE = 1e-6


class CaseError(Exception):
    pass


def read_case(path):
    fields = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, rest = line.partition(" ")
        if key not in KEYS:
            raise CaseError(f"line {number}: unknown key '{key}'")
        if key in fields:
            raise CaseError(f"line {number}: key '{key}' given twice")
        try:
            fields[key] = [float(word) for word in rest.split()]
        except ValueError:
            raise CaseError(f"line {number}: '{key}' holds a value that is not a number")
        if not fields[key] or not np.all(np.isfinite(fields[key])):
            raise CaseError(f"line {number}: '{key}' is empty or not finite")
    missing = [key for key in KEYS if key not in fields]
    if missing:
        raise CaseError(f"missing {', '.join(missing)}")
    case = {key: fields[key] for key in ("gains", "sweep", "bits", "power")}
    for key in ("record", "records", "startup", "tone_bin", "band_bin"):
        value = fields[key]
        if len(value) != 1 or value[0] != int(value[0]) or value[0] < 0:
            raise CaseError(f"'{key}' is not one whole number")
        case[key] = int(value[0])
    if len(fields["dbfs"]) != 1:
        raise CaseError("'dbfs' is not one number")
    case["dbfs"] = fields["dbfs"][0]
    if len(case["gains"]) != 2:
        raise CaseError("'gains' is not two numbers")
    if len(case["sweep"]) % 2:
        raise CaseError("'sweep' is not pairs of dBFS and SQNR")
    if len(case["bits"]) != case["records"] * case["record"]:
        raise CaseError(f"{len(case['bits'])} bits, not {case['records']} records of {case['record']}")
    if not set(case["bits"]) <= {-1.0, 1.0}:
        raise CaseError("a bit is not +1 or -1")
    if len(case["power"]) != case["band_bin"] + 1:
        raise CaseError(f"{len(case['power'])} power bins, not bins 0 to {case['band_bin']}")
    return case


def modulate(amplitude, case):
    a1, a2 = case["gains"]
    start = case["startup"]
    count = start + case["records"] * case["record"]
    n = np.arange(count) - start
    x = amplitude * np.sin(2 * np.pi * case["tone_bin"] * n / case["record"])
    u1 = u2 = 0.0
    bits = np.empty(count)
    for i in range(count):
        y = 1.0 if u2 >= 0.0 else -1.0
        bits[i] = y
        u1, u2 = u1 + a1 * (x[i] - y), u2 + a2 * (u1 - y)
    return bits[start:]


def spectrum(bits, case, periodic=True):
    length = case["record"]
    span = length if periodic else length - 1
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / span)
    records = np.reshape(bits, (-1, length))
    power = np.mean(np.abs(np.fft.rfft(records * window, axis=1)) ** 2, axis=0)
    return power[: case["band_bin"] + 1]


def sqnr(power, case):
    k = case["tone_bin"]
    band = np.arange(2, case["band_bin"] + 1)
    signal = band[np.abs(band - k) <= 2]
    noise = band[np.abs(band - k) > 2]
    return 10 * np.log10(power[signal].sum() / power[noise].sum())


def same(a, b):
    floor = 1e-9 * np.max(np.abs(b))
    return np.all(np.abs(a - b) <= BIN_TOLERANCE * np.maximum(np.abs(b), floor))


def check(case):
    lines = []

    # Peak over the same amplitude grid
    grid = np.reshape(case["sweep"], (-1, 2))
    theirs = grid[:, 1]
    ours = np.array([sqnr(spectrum(modulate(10 ** (d / 20), case), case), case) for d in grid[:, 0]])
    for (dbfs, their), our in zip(grid, ours):
        lines.append(f"  {dbfs:6.1f} dBFS  budget {their:7.2f} dB  checker {our:7.2f} dB")
    gap = abs(theirs.max() - ours.max())
    lines.append(f"  peak: budget {theirs.max():.2f} dB, checker {ours.max():.2f} dB, gap {gap:.3f} dB")

    # Anchor on the ideal bitstream of one amplitude
    ideal = modulate(10 ** (case["dbfs"] / 20), case)
    bits = np.array(case["bits"])
    differ = np.flatnonzero(bits != ideal)
    if differ.size:
        return lines, f"bitstream differs from the ideal loop at {differ.size} samples, first at {differ[0]}"

    # Window and spectrum of that bitstream
    power = np.array(case["power"])
    if not same(power, spectrum(ideal, case)):
        if same(power, spectrum(ideal, case, periodic=False)):
            return lines, "the spectrum was taken with a symmetric Hann window, not a periodic one"
        return lines, "the spectrum differs from a periodic-Hann average of the same bits"
    if gap > PEAK_BAR_DB:
        return lines, f"peak SQNR differs by {gap:.2f} dB, more than {PEAK_BAR_DB} dB"
    return lines, None


def main(argv):
    if len(argv) != 2:
        print("usage: sqnr.py CASE", file=sys.stderr)
        return 2
    try:
        case = read_case(argv[1])
    except CaseError as error:
        print(f"check: FAIL {error}")
        return 1
    lines, failure = check(case)
    print("\n".join(lines))
    if failure:
        print(f"check: FAIL {failure}")
        return 1
    print("check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
