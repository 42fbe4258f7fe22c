"""Independent check of the sinc3 decimator.

Usage: sinc3.py words BITS [--count N]
       sinc3.py compare BITS WORDS [--count N]
       sinc3.py sndr BITS LOG [--count N]

BITS holds one modulator bit per line, 0 or 1, with '//' comment lines
(the form that $readmemb reads). It must hold exactly N bits (4096 by
default), a multiple of 128.

The words are modelled twice in exact integers: as the sinc3 kernel of
length 3 x 128 - 2 applied to the 0/1 bits and taken at every 128th bit,
and as the CIC of the Verilog, with three integrators and three combs
that wrap at 2^22. A word is the filtered 0/1 stream less 2^20, which is
half the filtered +1/-1 stream: +2^20 at all ones, -2^20 at all zeros.
Both start from zero state, so the first two words cover the bits since
reset only. The two models must agree on every word, or the check fails.

words: prints the words, one per line.
compare: WORDS holds one signed decimal word per line, as the testbench
and the d_cosim bench write them; every word must equal the model's.
Prints PASS with the count, or FAIL: and the reason (exit 1).
sndr: LOG holds the line of `sweda decimated-sndr` on the same bits,
with its tone bin, band bin, record count and both SNDRs. They are
recomputed here: the bitstream as +1/-1 after the bits of the first two
words, and the words after the first two, each in consecutive records
(4096 bits, 32 words) with a periodic Hann window and the power spectra
averaged, the tone in bins K-2 to K+2 and the noise in the other bins
from 2 to the band edge. Each must agree with the log within SNDR_TOL,
or the check fails. It also prints what a linear model predicts for the
change: the sinc3's droop at the tone, and the quantization noise of the
NTF (1 - z^-1)^2, white before shaping, in the same bins before and after
the filter, with every alias of the word rate folded in. Last, it
prints the SNDR of the words with the droop divided out of each bin, as
a compensating filter after the sinc3 would leave it, beside the linear
model's figure for the aliases alone.
"""

import re
import sys

import numpy as np

RATIO = 128
ORDER = 3
WIDTH = 22
MID = 1 << 20
KERNEL_LENGTH = ORDER * (RATIO - 1) + 1
DEFAULT_COUNT = 4096
RECORD = 4096

# The log prints each SNDR to 0.001 dB
SNDR_TOL = 0.01
LOG_LINE = (r"tone bin (\d+), band bin (\d+), (\d+) records; SNDR of the bitstream (-?[0-9.]+) dB, "
            r"of the words after (\d+) (-?[0-9.]+) dB")


class CaseError(Exception):
    pass


def read_lines(path):
    """Lines of a file that must exist."""
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error.strerror}")


def read_bits(path, count):
    """The bits of a file, checked line by line."""
    lines = read_lines(path)
    bits = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if text not in ("0", "1"):
            raise CaseError(f"{path}:{number}: '{text}' is not a bit")
        bits.append(int(text))
    if count % RATIO or count < RATIO:
        raise CaseError(f"a count of {count} bits is not a multiple of {RATIO}")
    if len(bits) != count:
        raise CaseError(f"{path} holds {len(bits)} bits, not {count}")
    return np.array(bits, dtype=np.int64)


def read_words(path):
    """Signed decimal words, one per line."""
    lines = read_lines(path)
    words = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        try:
            words.append(int(text, 10))
        except ValueError:
            raise CaseError(f"{path}:{number}: '{text}' is not a word")
    return words


def kernel():
    """Taps of the sinc3 kernel, summing to 128^3."""
    box = np.ones(RATIO, dtype=np.int64)
    taps = np.convolve(np.convolve(box, box), box)
    assert len(taps) == KERNEL_LENGTH and taps.sum() == RATIO ** ORDER
    return taps


def kernel_words(bits):
    """Words from the kernel, in unbounded integers."""
    filtered = np.convolve(bits, kernel())
    return [int(value) - MID for value in filtered[RATIO - 1:len(bits):RATIO]]


def cic_words(bits, width=WIDTH):
    """Words from the CIC form with registers that wrap at 2^width."""
    mask = (1 << width) - 1
    sums = [0] * ORDER
    delays = [0] * ORDER
    words = []
    for index, bit in enumerate(bits):
        value = int(bit)
        for stage in range(ORDER):
            sums[stage] = (sums[stage] + value) & mask
            value = sums[stage]
        if index % RATIO == RATIO - 1:
            for stage in range(ORDER):
                value, delays[stage] = (value - delays[stage]) & mask, value
            centred = (value - MID) & mask
            words.append(centred - (1 << width) if centred >> (width - 1) else centred)
    return words


def model(bits):
    """Words of both forms, which must agree."""
    direct = kernel_words(bits)
    wrapped = cic_words(bits)
    for index, (one, two) in enumerate(zip(direct, wrapped)):
        if one != two:
            raise CaseError(f"the kernel and the CIC disagree at word {index}: {one} and {two}")
    return direct


def compare(bits, words):
    """Every word against the model; the mismatches, at most ten."""
    expected = model(bits)
    if len(words) != len(expected):
        raise CaseError(f"{len(words)} words, not {len(expected)}")
    wrong = [(index, got, want) for index, (got, want) in enumerate(zip(words, expected)) if got != want]
    for index, got, want in wrong[:10]:
        print(f"word {index}: {got}, model {want}")
    return len(expected), len(wrong)


def sndr(samples, record, tone_bin, band_bin, weights=None):
    """SNDR of consecutive records, power spectra averaged, periodic Hann window.

    weights, when given, divide the power of each bin from 0 to the band edge.
    """
    samples = np.asarray(samples, dtype=float)
    if len(samples) == 0 or len(samples) % record:
        raise CaseError(f"{len(samples)} samples do not fill whole records of {record}")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(record) / record)
    power = (np.abs(np.fft.rfft(samples.reshape(-1, record) * window, axis=1)) ** 2).mean(axis=0)
    if tone_bin < 4 or tone_bin + 2 > band_bin or band_bin >= len(power):
        raise CaseError(f"tone bin {tone_bin} and band bin {band_bin} do not fit a record of {record}")
    if weights is not None:
        power = power[:band_bin + 1] / weights
    bins = np.arange(2, band_bin + 1)
    tone = np.abs(bins - tone_bin) <= 2
    signal = power[bins[tone]].sum()
    noise = power[bins[~tone]].sum()
    if not noise > 0:
        raise CaseError("no noise in band")
    return 10.0 * np.log10(signal / noise)


def read_log(path):
    """Tone bin, band bin, records, both SNDRs and the words skipped, from the log."""
    found = re.findall(LOG_LINE, "\n".join(read_lines(path)))
    if len(found) != 1:
        raise CaseError(f"{path} holds {len(found)} SNDR lines, not one")
    tone_bin, band_bin, records, before, skip, after = found[0]
    return int(tone_bin), int(band_bin), int(records), float(before), int(skip), float(after)


def sndr_check(bits, log):
    """Both SNDRs against the log's; the numpy pair."""
    tone_bin, band_bin, records, before, skip, after = log
    words = model(bits)
    if skip < 2 or len(bits) != skip * RATIO + records * RECORD:
        raise CaseError(f"{len(bits)} bits are not {skip} words and the log's {records} records of {RECORD}")
    stream = sndr(2 * bits[skip * RATIO:] - 1, RECORD, tone_bin, band_bin)
    decimated = sndr(words[skip:], RECORD // RATIO, tone_bin, band_bin)
    for what, mine, theirs in (("bitstream", stream, before), ("words", decimated, after)):
        if abs(mine - theirs) > SNDR_TOL:
            raise CaseError(f"the SNDR of the {what} reads {mine:.3f} dB here and {theirs:.3f} dB in the log")
    return stream, decimated


def sinc3_gain(frequency):
    """|H(f)| / H(0) of the sinc3, f in units of the bit rate."""
    frequency = np.asarray(frequency, dtype=float)
    numerator = np.sin(np.pi * RATIO * frequency)
    denominator = RATIO * np.sin(np.pi * frequency)
    ratio = np.divide(numerator, denominator, out=np.ones_like(frequency), where=denominator != 0)
    return np.abs(ratio) ** ORDER


def flattened_sndr(bits, log):
    """SNDR of the words with the sinc3's droop divided out bin by bin."""
    tone_bin, band_bin, records, before, skip, after = log
    words = model(bits)
    droop = sinc3_gain(np.arange(band_bin + 1) / RECORD) ** 2
    return sndr(words[skip:], RECORD // RATIO, tone_bin, band_bin, droop)


def predicted_change(tone_bin, band_bin, flat=False):
    """Droop at the tone and change of the noise in the bins, in dB, linear model.

    With flat, the droop is divided out of each bin, as a compensating
    filter after the sinc3 would; only the aliases then change the noise.
    """
    bins = np.arange(2, band_bin + 1)
    noise_bins = bins[np.abs(bins - tone_bin) > 2]
    frequency = noise_bins / RECORD
    shaped = lambda f: (2.0 * np.sin(np.pi * f)) ** 4
    before = shaped(frequency).sum()
    after = 0.0
    for alias in range(-RATIO // 2, RATIO // 2 + 1):
        shifted = frequency + alias / RATIO
        divided = sinc3_gain(frequency) ** 2 if flat else 1.0
        after += (shaped(shifted) * sinc3_gain(shifted) ** 2 / divided).sum()
    droop = 0.0 if flat else 20.0 * np.log10(sinc3_gain(tone_bin / RECORD))
    noise = 10.0 * np.log10(after / before)
    return droop, noise


def option(arguments, name, default):
    if name not in arguments:
        return default
    at = arguments.index(name)
    if at + 1 >= len(arguments):
        raise CaseError(f"{name} has no value")
    value = arguments[at + 1]
    del arguments[at:at + 2]
    try:
        return int(value)
    except ValueError:
        raise CaseError(f"{name} '{value}' is not a whole number")


def main(arguments):
    arguments = list(arguments)
    count = option(arguments, "--count", DEFAULT_COUNT)
    if arguments[:1] == ["words"] and len(arguments) == 2:
        for word in model(read_bits(arguments[1], count)):
            print(word)
        return 0
    if arguments[:1] == ["compare"] and len(arguments) == 3:
        bits = read_bits(arguments[1], count)
        words = read_words(arguments[2])
        total, wrong = compare(bits, words)
        if wrong:
            print(f"FAIL: {wrong} of {total} words differ from the model")
            return 1
        print(f"PASS: {total} words of {arguments[2]} equal the model's, bit for bit")
        return 0
    if arguments[:1] == ["sndr"] and len(arguments) == 3:
        log = read_log(arguments[2])
        bits = read_bits(arguments[1], count)
        stream, decimated = sndr_check(bits, log)
        droop, noise = predicted_change(log[0], log[1])
        print(f"linear model: droop {droop:+.2f} dB at the tone, noise {noise:+.2f} dB in the band, "
              f"SNDR {droop - noise:+.2f} dB")
        flat = flattened_sndr(bits, log)
        _, aliased = predicted_change(log[0], log[1], flat=True)
        print(f"droop divided out bin by bin: SNDR of the words {flat:.3f} dB ({flat - log[3]:+.3f} dB); "
              f"linear model: noise {aliased:+.2f} dB from the aliases, SNDR {-aliased:+.2f} dB")
        print(f"PASS: SNDR of the bitstream {stream:.3f} dB and of the words {decimated:.3f} dB "
              f"({decimated - stream:+.3f} dB), as the log")
        return 0
    raise CaseError(__doc__.split("\n\n")[1])


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CaseError as error:
        print(f"FAIL: {error}")
        sys.exit(1)
