"""Idle tones of accumulated rotation under other rules, from the unit currents of a model bench run.

usage: python3 -m sherot.idle_study RUN [RUN ...]
RUN is a corner's folder of a model bench run (build/signoff/sherot.sim.model/spec/model after
`signoff sim signoff/sherot.toml model --corner C`, copied aside per corner). For each corner it prints the worst
idle tone over every constant code of its dies, settled values, for each rule of RULES, and the worst SFDR at -1 dBFS;
then the share of drawn dies over the idle_tone row for each rule and finger area, from the corner's finger spread.
The study stands behind the failure note "Idle tone of accumulated rotation over its row at slow".
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import spectrum, units

ROW_DBFS = -50.0
# step of the middle ring under a constant code, from its low bits l
RULES = {"accumulated": lambda low: low, "middle reversed": lambda low: -low, "middle at LW-DEM": lambda low: 0}
POPULATION = 20000
SEED = 1
AREAS = (1.0, 1.5, 2.0)


def read_die(path):
    """Top, middle and low unit currents of a parameters file, in A."""
    values = {"current_top": np.zeros(7), "current_mid": np.zeros(7), "current_lsb": np.zeros(3)}
    for line in Path(path).read_text().splitlines():
        name, index, value = line.split()
        if name in values:
            values[name][int(index)] = float(value)
    return values["current_top"], values["current_mid"], values["current_lsb"]


def turn_matrix():
    """M[v, s]: complex amplitude at fs/7, 2fs/7, 3fs/7 of a ring holding value v and stepping s each sample, per
    unit's error current (3 x 7); zero where the ring stands still."""
    matrix = np.zeros((8, 8, 3, 7), complex)
    samples = np.arange(1, 8)
    for value in range(8):
        for step in range(1, 7):
            rows = np.array([units.rotate(units.spread(value), step * k % 7) for k in samples], float)
            matrix[value, step] = (2 * np.fft.fft(rows, axis=0) / 7)[1:4]
    return matrix


TURNS = turn_matrix()


def worst_idle(top_errors, middle_errors, rule):
    """Largest idle tone of each die in LSB over every constant code; errors are (dies, 7) in LSB."""
    top = np.einsum("vsbu,nu->nvsb", TURNS, top_errors)
    middle = np.einsum("vsbu,nu->nvsb", TURNS, middle_errors)
    worst = np.zeros(top_errors.shape[0])
    for code in range(512):
        high, mid, low = code >> 6, code >> 3 & 7, code & 7
        tones = top[:, high, mid] + middle[:, mid, RULES[rule](low) % 7]
        worst = np.maximum(worst, np.abs(tones).max(axis=1))
    return worst


def accumulated_output(top, middle, low_cells, codes, rule):
    """Settled output of a code sequence with the top ring accumulated and the middle ring by `rule`."""
    top_turn = middle_turn = 0
    values = []
    for code in codes:
        high, mid, low = code >> 6, code >> 3 & 7, code & 7
        top_turn = (top_turn + mid) % 7
        middle_turn = (middle_turn + RULES[rule](low)) % 7 if rule != "middle at LW-DEM" else low
        values.append(np.dot(units.rotate(units.spread(high), top_turn), top)
                      + np.dot(units.rotate(units.spread(mid), middle_turn), middle)
                      + sum(low_cells[bit] for bit in range(3) if low >> bit & 1))
    return np.array(values)


def study(folder):
    paths = sorted(Path(folder).glob("*_sample_*/parameters.txt"),
                   key=lambda path: int(re.search(r"_(\d+)$", path.parent.name).group(1)))
    if not paths:
        raise SystemExit(f"{folder}: no parameters files")
    dies = [read_die(path) for path in paths]
    lsb = np.array([middle.mean() / 8 for _, middle, _ in dies])
    top_errors = np.array([top - top.mean() for top, _, _ in dies]) / lsb[:, None]
    middle_errors = np.array([middle - middle.mean() for _, middle, _ in dies]) / lsb[:, None]
    print(f"{folder}: {len(dies)} dies")
    for rule in RULES:
        idle = 20 * np.log10(worst_idle(top_errors, middle_errors, rule) / 255.5)
        sfdr = [spectrum.sfdr(accumulated_output(*die, units.tone_codes(), rule), units.CYCLES) for die in dies]
        print(f"  {rule:18s} idle tone worst {idle.max():7.2f} dBFS (die {idle.argmax() + 1}), "
              f"SFDR -1 dBFS worst {min(sfdr):6.2f} dBc")
    finger = np.sqrt(np.mean([np.var(middle / middle.mean(), ddof=1) for _, middle, _ in dies]))
    generator = np.random.default_rng(SEED)
    for area in AREAS:
        sigma = finger / np.sqrt(area)
        drawn_top = generator.standard_normal((POPULATION, 7)) * sigma / np.sqrt(8) * 64
        drawn_middle = generator.standard_normal((POPULATION, 7)) * sigma * 8
        for rule in ("accumulated", "middle at LW-DEM"):
            idle = 20 * np.log10(worst_idle(drawn_top, drawn_middle, rule) / 255.5)
            share = np.mean(idle > ROW_DBFS)
            print(f"  finger area x{area:.1f} (sd {100 * sigma:.3f}%), {rule:18s}: {100 * share:.2f}% of "
                  f"{POPULATION} dies over {ROW_DBFS:g} dBFS, a set of 20 misses with {1 - (1 - share) ** 20:.2f}")


def main(arguments):
    if not arguments:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    for folder in arguments:
        study(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
