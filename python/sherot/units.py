"""The unit selection rule, the tone, and the static figures of one die's unit currents."""

import math

import numpy as np

from . import spectrum

UNITS = ["lsb0", "lsb1", "lsb2"] + [f"mid{unit}" for unit in range(7)] + [f"top{unit}" for unit in range(7)]
NOMINAL = {"lsb0": 0.125e-6, "lsb1": 0.25e-6, "lsb2": 0.5e-6,
           **{f"mid{unit}": 1e-6 for unit in range(7)}, **{f"top{unit}": 8e-6 for unit in range(7)}}
FULL_SCALE = sum(NOMINAL.values())
SAMPLES = 4096
CYCLES = 193


def level_amplitude(dbfs):
    """Amplitude in codes of a tone `dbfs` below full scale, whose sine spans 0 to 511 at 0 dBFS."""
    return 255.5 * 10 ** (dbfs / 20)


AMPLITUDE = level_amplitude(-1)


def tone_codes(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """Offset-binary codes of a tone of amplitude A (-1 dBFS unless given), round(255.5 + A sin(2 pi cycles k /
    samples)), halves rounded up."""
    return [math.floor(255.5 + amplitude * math.sin(2 * math.pi * cycles * k / samples) + 0.5) for k in range(samples)]


def spread(value):
    """Ring selection at rotation zero: unit 0 follows the bit of weight 1, units 1 and 2 weight 2, units 3 to 6
    weight 4."""
    return [value & 1] + [value >> 1 & 1] * 2 + [value >> 2 & 1] * 4


def rotate(ring, amount):
    """Unit u follows the bit that unit (u - amount) mod 7 follows at rotation zero."""
    return [ring[(unit - amount) % 7] for unit in range(7)]


def selection(code, rotation=True):
    """The units selected by a code: sherot_logic's rings, with rotation active or held at zero."""
    if not 0 <= code < 512:
        raise ValueError(f"code {code} lies outside 0 to 511")
    top, middle, low = code >> 6, code >> 3 & 7, code & 7
    top_ring = rotate(spread(top), middle if rotation else 0)
    middle_ring = rotate(spread(middle), low if rotation else 0)
    chosen = [f"lsb{bit}" for bit in range(3) if low >> bit & 1]
    chosen += [f"mid{unit}" for unit in range(7) if middle_ring[unit]]
    chosen += [f"top{unit}" for unit in range(7) if top_ring[unit]]
    return chosen


def output(currents, codes, rotation=True):
    """Sum of the selected units' currents for each code."""
    return np.array([sum(currents[name] for name in selection(code, rotation)) for code in codes])


def figures(currents):
    missing = [name for name in UNITS if name not in currents]
    if missing:
        raise ValueError(f"no reading of {', '.join(missing)}")
    middle = np.array([currents[f"mid{unit}"] for unit in range(7)])
    if middle.mean() <= 0:
        raise ValueError("the middle units carry no current to outp")
    codes = tone_codes()
    active = spectrum.sfdr(output(currents, codes, rotation=True), CYCLES)
    held = spectrum.sfdr(output(currents, codes, rotation=False), CYCLES)
    return {
        "finger_var": middle.var(ddof=1) / middle.mean() ** 2,
        "gain_error_pct": 100 * (sum(currents[name] for name in UNITS) / FULL_SCALE - 1),
        "sfdr_active_dbc": active,
        "sfdr_held_dbc": held,
        "dem_gain_db": active - held,
    }
