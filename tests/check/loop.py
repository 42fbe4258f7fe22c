"""Independent check of the behavioural loop bench's record.

Usage: loop.py RECORD [--model | --scatter | --levels DBFS,DBFS,...]

Recomputes the SNDR (a record with sndr_db) or the largest in-band tone
(a record with tone_dbfs) from the bitstream within 0.5 dB, and the
in-band power of the injected noise against noise_v2 within 20%: its
white shares (kT/C and the OTA's folded floor) are taken over 0 to the
band edge, as the budget takes them, and the counted bins start at 1.5. With
--model it also runs its own discrete-time loop with the record's figures
and its own noise, whose SNDR must lie within 1.5 dB of the bench's. With
--scatter it runs that loop over 24 seeds at the record's level, record
count and overlap, and prints the mean and sigma of their SNDR, which
`make loop-repeat` holds the bench's repeat runs to; with --levels it
does so at each level given, which draws the loop's SNDR against the
input level with the record's figures.

Records start every hop samples (the record's hop, or the record length
where it has none): half-overlapping records when hop is half of it.
"""

import sys

import numpy as np

FIGURES = ("fs_hz", "vref_v", "p1", "g1", "p2", "g2", "settle_s", "tau1_s", "tau2_s",
           "slew1_vps", "slew2_vps", "kick", "clip_v", "white_rms_v", "flicker_amp_v",
           "dither_rms_v")
WHOLE = ("record", "records", "startup", "tone_bin", "band_bin")
WHOLE_OPTIONAL = ("hop",)
SCALARS = FIGURES + ("dbfs", "dc")
OPTIONAL = ("sndr_db", "tone_dbfs", "tone_at", "noise_v2", "ktc_band_v2", "white_band_v2",
            "flicker_band_v2", "sweep")
SHARES = ("ktc_band_v2", "white_band_v2", "flicker_band_v2")
READ_BAR_DB = 0.5
MODEL_BAR_DB = 1.5
NOISE_BAR = 0.20
SEED = 20261224
SCATTER_SEEDS = 24


class CaseError(Exception):
    pass


def read_record(path):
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
        if key not in FIGURES + WHOLE + WHOLE_OPTIONAL + SCALARS + OPTIONAL + ("bits", "noise"):
            raise CaseError(f"line {number}: unknown key '{key}'")
        if key in fields:
            raise CaseError(f"line {number}: key '{key}' given twice")
        try:
            values = np.array([float(word) for word in rest.split()])
        except ValueError:
            raise CaseError(f"line {number}: '{key}' holds a value that is not a number")
        if not values.size or not np.all(np.isfinite(values)):
            raise CaseError(f"line {number}: '{key}' is empty or not finite")
        fields[key] = values
    missing = [key for key in WHOLE + SCALARS + ("bits", "noise") if key not in fields]
    if missing:
        raise CaseError(f"missing {', '.join(missing)}")
    if ("sndr_db" in fields) == ("tone_dbfs" in fields):
        raise CaseError("the record must hold one of sndr_db and tone_dbfs")
    case = {}
    for key in WHOLE + tuple(key for key in WHOLE_OPTIONAL if key in fields):
        value = fields[key]
        if value.size != 1 or value[0] != int(value[0]) or value[0] < 0:
            raise CaseError(f"'{key}' is not one whole number")
        case[key] = int(value[0])
    for key in SCALARS + tuple(key for key in OPTIONAL if key in fields and key != "sweep"):
        if fields[key].size != 1:
            raise CaseError(f"'{key}' is not one number")
        case[key] = float(fields[key][0])
    if "noise_v2" in case:
        absent = [key for key in SHARES if key not in case]
        if absent:
            raise CaseError(f"noise_v2 without {', '.join(absent)}")
        if abs(sum(case[key] for key in SHARES) / case["noise_v2"] - 1) > 1e-6:
            raise CaseError("the noise shares do not add up to noise_v2")
    count = case["startup"] + case["records"] * case["record"]
    for key in ("bits", "noise"):
        if fields[key].size != count:
            raise CaseError(f"{fields[key].size} values of {key}, not {count} "
                            f"({case['startup']} of start-up and {case['records']} records "
                            f"of {case['record']})")
    if not set(np.unique(fields["bits"])) <= {-1.0, 1.0}:
        raise CaseError("a bit is not +1 or -1")
    case["bits"] = fields["bits"]
    case["noise"] = fields["noise"]
    record = case["record"]
    if record < 16 or record & (record - 1):
        raise CaseError(f"record {record} is not a power of two of at least 16")
    case.setdefault("hop", record)
    if not 0 < case["hop"] <= record or record % case["hop"]:
        raise CaseError(f"hop {case['hop']} does not divide the record of {record}")
    if not (4 <= case["tone_bin"] and case["tone_bin"] + 2 <= case["band_bin"] < record // 2):
        raise CaseError("tone bin and band bin do not fit the record")
    return case


def window(length):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def spectrum(values, case):
    """Power spectrum averaged over the records that start every hop samples.

    values holds one bitstream, or one per row.
    """
    record, hop = case["record"], case["hop"]
    counted = values[..., case["startup"]:case["startup"] + case["records"] * record]
    weights = window(record)
    starts = range(0, counted.shape[-1] - record + 1, hop)
    return np.mean([np.abs(np.fft.rfft(counted[..., start:start + record] * weights, axis=-1)) ** 2
                    for start in starts], axis=0)


def sndr(power, case):
    k, band = case["tone_bin"], case["band_bin"]
    bins = np.arange(2, band + 1)
    signal = power[..., k - 2:k + 3].sum(axis=-1)
    noise = power[..., bins[np.abs(bins - k) > 2]].sum(axis=-1)
    if not np.all(noise > 0):
        raise CaseError("no noise in band")
    return 10 * np.log10(signal / noise)


def tone(power, case):
    band = power[2:case["band_bin"] + 1]
    if not band.max() > 0:
        raise CaseError("no power in band")
    return 10 * np.log10(band.max() / (case["record"] / 4) ** 2)


def noise_power(case):
    """In-band power of the injected noise, V2, from bin 1.5 to the band edge.

    The counted samples are cut into records that overlap by half, so the
    estimate scatters by about 5% rather than 7% (24 ngspice runs of the
    white and 1/f sources at ff_cold). A stationary input of one-sided
    density S reads S fs sum(w^2) / 2 in a bin, so bins 2 to band_bin give
    the power from 1.5 to band_bin + 0.5 bins, scaled here to 1.5 to
    band_bin bins.
    """
    record, band = case["record"], case["band_bin"]
    counted = case["noise"][case["startup"]:case["startup"] + case["records"] * record]
    weights = window(record)
    starts = range(0, counted.size - record + 1, record // 2)
    power = np.mean([np.abs(np.fft.rfft(counted[start:start + record] * weights)) ** 2
                     for start in starts], axis=0)
    total = 2.0 * power[2:band + 1].sum() / (record * np.sum(weights ** 2))
    return total * (band - 1.5) / (band - 1)


def residual(step, slew, tau, time):
    linear = slew * tau
    if step <= linear:
        return step * np.exp(-time / tau)
    slewing = (step - linear) / slew
    if slewing >= time:
        return step - slew * time
    return linear * np.exp(-(time - slewing) / tau)


def flicker(amplitude, count, fs, rng):
    """1/f noise of one-sided density amplitude^2 / (pi f), by spectral shaping."""
    if amplitude == 0:
        return np.zeros(count)
    length = 1 << int(np.ceil(np.log2(count)))
    f = np.arange(length // 2 + 1) * fs / length
    density = np.zeros_like(f)
    density[1:] = amplitude ** 2 / (np.pi * f[1:])
    scale = np.sqrt(length * fs * density / 2)
    bins = scale * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / np.sqrt(2)
    bins[-1] = bins[-1].real
    return np.fft.irfft(bins, length)[:count]


def model(case, rng):
    """Bits of the discrete-time loop with the record's figures."""
    count = case["startup"] + case["records"] * case["record"]
    vref, clip, kick, settle = case["vref_v"], case["clip_v"], case["kick"], case["settle_s"]
    n = np.arange(count)
    amplitude = 0.0 if case["dbfs"] <= -300 else 10 ** (case["dbfs"] / 20) * vref
    tone_input = amplitude * np.sin(2 * np.pi * case["tone_bin"] * (n - case["startup"]) / case["record"])
    x = case["dc"] * vref + tone_input
    x = x + rng.standard_normal(count) * case["white_rms_v"]
    x = x + flicker(case["flicker_amp_v"], count, case["fs_hz"], rng)
    dither = rng.standard_normal(count) * case["dither_rms_v"]
    u1 = u2 = previous = 0.0
    bits = np.empty(count)
    for i in range(count):
        y = 1.0 if u2 + dither[i] >= 0 else -1.0
        bits[i] = y
        k = -kick * (u1 - vref * previous)
        sample = u1 + np.sign(k) * residual(abs(k), case["slew1_vps"], case["tau1_s"], settle)
        states = []
        for state, gain, leak, source in ((u1, case["g1"], case["p1"], x[i]), (u2, case["g2"], case["p2"], sample)):
            target = leak * state + gain * (source - vref * y)
            step = target - state
            moved = target - np.sign(step) * residual(abs(step), case["slew2_vps"], case["tau2_s"], settle)
            states.append(min(clip, max(-clip, moved)))
        u1, u2 = states
        previous = y
    return bits


def scatter(case):
    """Mean and n-1 sigma of the model's SNDR over SCATTER_SEEDS seeds."""
    readings = np.array([sndr(spectrum(model(case, np.random.default_rng(SEED + index)), case), case)
                         for index in range(SCATTER_SEEDS)])
    return readings.mean(), readings.std(ddof=1), readings


def check(path, run_model):
    case = read_record(path)
    failures = []
    power = spectrum(case["bits"], case)
    if "sndr_db" in case:
        seen = sndr(power, case)
        print(f"SNDR from the bits: {seen:.3f} dB, bench {case['sndr_db']:.3f} dB")
        if abs(seen - case["sndr_db"]) > READ_BAR_DB:
            failures.append(f"SNDR {seen:.3f} dB from the bits against the bench's {case['sndr_db']:.3f} dB")
    else:
        seen = tone(power, case)
        print(f"largest tone from the bits: {seen:.3f} dBFS, bench {case['tone_dbfs']:.3f} dBFS")
        if abs(seen - case["tone_dbfs"]) > READ_BAR_DB:
            failures.append(f"tone {seen:.3f} dBFS from the bits against the bench's {case['tone_dbfs']:.3f} dBFS")
    if "noise_v2" in case:
        injected = noise_power(case)
        band = case["band_bin"]
        expected = (case["ktc_band_v2"] + case["white_band_v2"]) * (band - 1.5) / band + case["flicker_band_v2"]
        print(f"injected noise from bin 1.5 to the band edge: {injected:.4g} V2, "
              f"from noise_v2 {expected:.4g} V2")
        if abs(injected / expected - 1) > NOISE_BAR:
            failures.append(f"injected noise {injected:.4g} V2 against {expected:.4g} V2 from noise_v2")
    if run_model:
        if "sndr_db" not in case:
            raise CaseError("the model is compared on a record with sndr_db")
        bits = model(case, np.random.default_rng(SEED))
        own = sndr(spectrum(bits, case), case)
        print(f"SNDR of the numpy loop: {own:.3f} dB, bench {case['sndr_db']:.3f} dB")
        if abs(own - case["sndr_db"]) > MODEL_BAR_DB:
            failures.append(f"numpy loop {own:.3f} dB against the bench's {case['sndr_db']:.3f} dB")
    return failures


def spread(path):
    case = read_record(path)
    if "sndr_db" not in case:
        raise CaseError("the scatter is run on a record with sndr_db")
    mean, sigma, readings = scatter(case)
    print(f"numpy loop over {SCATTER_SEEDS} seeds at {case['dbfs']:g} dBFS, {case['records']} records, "
          f"hop {case['hop']}: " + " ".join(f"{value:.2f}" for value in readings))
    print(f"seeds = {SCATTER_SEEDS}")
    print(f"mean_db = {mean:.4f}")
    print(f"sigma_db = {sigma:.4f}")
    return []


def curve(path, levels):
    case = read_record(path)
    try:
        values = [float(word) for word in levels.split(",")]
    except ValueError:
        raise CaseError(f"levels '{levels}' are not numbers in dBFS")
    if not values or not all(np.isfinite(values)) or max(values) >= 0:
        raise CaseError(f"levels '{levels}' are not numbers under 0 dBFS")
    for level in values:
        mean, sigma, _ = scatter(dict(case, dbfs=level))
        print(f"{level:g} dBFS: mean {mean:.3f} dB, sigma {sigma:.3f} dB over {SCATTER_SEEDS} seeds "
              f"of {case['records']} records, hop {case['hop']}")
    return []


def main(arguments):
    modes = ("--model", "--scatter")
    levels = len(arguments) == 3 and arguments[1] == "--levels"
    if not levels and (len(arguments) not in (1, 2) or (len(arguments) == 2 and arguments[1] not in modes)):
        print("usage: loop.py RECORD [--model | --scatter | --levels DBFS,DBFS,...]", file=sys.stderr)
        return 2
    try:
        if levels:
            failures = curve(arguments[0], arguments[2])
        elif arguments[1:] == ["--scatter"]:
            failures = spread(arguments[0])
        else:
            failures = check(arguments[0], arguments[1:] == ["--model"])
    except CaseError as error:
        print(f"FAIL: {error}")
        return 1
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
