"""Spurious-free dynamic range of coherent records, the worst of a set of seeds, and the tones of held codes.

usage: python3 -m sherot.spectrum RECORD SAMPLES TONE_BIN
RECORD holds SAMPLES rows (sample number, value) of a coherently sampled tone; prints sfdr_dbc.
"""

import math
import sys

import numpy as np

from . import record


def sfdr(values, tone_bin=None):
    """SFDR in dBc of a coherent record: the tone's bin (given, or else the largest) against the largest other
    bin, with the DC bin left out. A coherent record leaks no power between bins, so no window is applied."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 8:
        raise ValueError("the record must be one column of eight or more samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a non-finite sample")
    power = np.abs(np.fft.rfft(values)) ** 2
    power[0] = 0.0
    if tone_bin is None:
        tone_bin = int(np.argmax(power))
    elif not 0 < tone_bin < power.size:
        raise ValueError(f"tone bin {tone_bin} lies outside 1 to {power.size - 1}")
    tone = power[tone_bin]
    if tone == 0:
        raise ValueError("the record holds no tone")
    spur = np.delete(power, tone_bin).max()
    return math.inf if spur == 0 else float(10 * np.log10(tone / spur))


def worst(by_seed):
    """(seed, SFDR) of the lowest SFDR in a mapping or pairs of seed and SFDR; a tie goes to the lowest seed,
    so the answer does not depend on the order of the seeds."""
    pairs = list(by_seed.items() if hasattr(by_seed, "items") else by_seed)
    if not pairs:
        raise ValueError("no seeds")
    seeds = [seed for seed, _ in pairs]
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed is given twice")
    if any(math.isnan(value) for _, value in pairs):
        raise ValueError("a seed's SFDR is not a number")
    return min(pairs, key=lambda pair: (pair[1], pair[0]))


def held_tones(values, settle, hold, divisor=7):
    """Peak amplitude of the tones at m fs / divisor (m = 1 to divisor // 2) of every code of a record that holds
    each code for settle + hold samples, one row a code. The settling span is left out, and `hold`, a multiple
    of `divisor`, makes each code's span coherent at those tones."""
    values = np.asarray(values, float)
    span = settle + hold
    if settle < 0 or hold < divisor or hold % divisor:
        raise ValueError(f"a hold of {hold} samples after {settle} is not a multiple of {divisor} samples")
    if values.ndim != 1 or values.size == 0 or values.size % span:
        raise ValueError(f"the record of {values.size} samples is not whole spans of {span}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a non-finite sample")
    held = values.reshape(-1, span)[:, settle:]
    turns = hold // divisor
    bins = turns * np.arange(1, divisor // 2 + 1)
    scale = np.where(2 * bins == hold, 1.0, 2.0) / hold
    return np.abs(np.fft.rfft(held, axis=1)[:, bins]) * scale


def idle_tone(values, codes, settle, hold, full_scale, divisor=7):
    """(dBFS, code, m) of the largest tone at m fs / divisor over the held codes of a record (held_tones), against
    `full_scale`, the peak amplitude of a full-scale sine in the record's unit. `codes` names the code of each span
    in the record's order; a tie goes to the lowest code and then the lowest m."""
    tones = held_tones(values, settle, hold, divisor)
    codes = list(codes)
    if len(codes) != len(tones):
        raise ValueError(f"{len(codes)} codes named for {len(tones)} spans")
    if len(set(codes)) != len(codes):
        raise ValueError("a code is held twice")
    if not full_scale > 0:
        raise ValueError(f"a full scale of {full_scale:.3g} is not positive")
    candidates = [(float(amplitude), code, multiple) for code, row in zip(codes, tones)
                  for multiple, amplitude in enumerate(row, 1)]
    amplitude, code, multiple = max(candidates, key=lambda item: (item[0], -item[1], -item[2]))
    dbfs = 20 * math.log10(amplitude / full_scale) if amplitude > 0 else -math.inf
    return dbfs, code, multiple


def read_record(path, samples):
    """The values of a record of exactly `samples` rows (sample number, value), numbered from 0 in order."""
    table = record.read_columns(path, samples)
    for expected, (number, _) in enumerate(table):
        if number != expected:
            raise record.RecordError(f"{path}: row {expected + 1} is numbered {number:g}, expected {expected}")
    return [value for _, value in table]


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    try:
        value = sfdr(read_record(arguments[0], int(arguments[1])), int(arguments[2]))
    except (record.RecordError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"sfdr_dbc = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
