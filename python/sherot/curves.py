"""The datasheet's curves, drawn from the records of a signoff run.

usage: python3 -m sherot.curves SPEC DOC
SPEC is the run's spec folder (build/signoff/sherot/spec after `signoff run signoff/sherot.toml`); the PNGs go
to DOC: transfer.png (transfer error and INL of the linearity bench at each corner), spectrum_tt.png (the model's
spectrum of the worst die at tt, rotation active and held), sfdr_dies.png (the model's SFDR of every die at each
corner), settling_tt.png (the settling bench's steps at tt) and sfdr_levels.png (the model's worst SFDR of the
dies against the tone's level in each rotation mode and corner, also printed as a table).
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import linearity, measure, model_bench, record, spectrum, units

CORNERS = ["tt", "slow", "fast"]
NOMINAL_LSB = 2 * 4000 * 0.125e-6
# (rising edge, label, instant of the final value) of each step of the settling bench
SETTLING_EDGES = [(1500e-9, "0 to 511", 2240e-9), (2250e-9, "511 to 0", 2990e-9),
                  (3000e-9, "0 to 256", 3740e-9), (3750e-9, "256 to 0", 4490e-9)]
# tone levels in dBFS with the model bench's record suffix, and the rotation modes with its record names
LEVELS = [(-20, "_m20"), (-6, "_m6"), (-1, "")]
MODES = {"held": "held", "LW-DEM": "active", "accumulated": "acc"}


def transfer(path):
    """Outputs of the linearity bench by code, from its waveform."""
    by_code = measure.held_outputs(path)
    return np.array([by_code[code] for code in range(measure.CODES)])


def dies(folder, corner):
    """(sample number, model record folder) of every die of a corner, in sample order."""
    found = []
    for path in Path(folder).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match:
            found.append((int(match[1]), path))
    if not found:
        raise record.RecordError(f"{folder}: no samples at {corner}")
    return sorted(found)


def die_records(path):
    """The period averages of a die's model records of 193 cycles, with rotation active and held."""
    return tuple(model_bench.read_model_record(path / f"model_{name}.txt", units.SAMPLES)[0]
                 for name in ("active", "held"))


def die_sfdr(path):
    """SFDR of a die's model records: 193 cycles with rotation active and held."""
    return tuple(spectrum.sfdr(values, units.CYCLES) for values in die_records(path))


def level_sfdr(path):
    """SFDR of a die's 193-cycle records by (mode, level in dBFS)."""
    found = {}
    for mode, name in MODES.items():
        for level, suffix in LEVELS:
            values = model_bench.read_model_record(path / f"model_{name}{suffix}.txt", units.SAMPLES)[0]
            found[mode, level] = spectrum.sfdr(values, units.CYCLES)
    return found


def worst_levels(folder, corner):
    """The worst SFDR over a corner's dies by (mode, level)."""
    readings = [level_sfdr(path) for _, path in dies(folder, corner)]
    return {key: min(reading[key] for reading in readings) for key in readings[0]}


def save(figure, path, stamp):
    from matplotlib import pyplot

    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata=stamp)
    pyplot.close(figure)


def power_dbc(values):
    power = np.abs(np.fft.rfft(np.asarray(values, float))) ** 2
    power[0] = 0.0
    return 10 * np.log10(np.maximum(power / power.max(), 1e-30))


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec, doc = Path(arguments[0]), Path(arguments[1])
    try:
        curves = {corner: transfer(spec / "linearity" / corner / "wave.txt") for corner in CORNERS}
        sfdr = {corner: [(sample, *die_sfdr(path)) for sample, path in dies(spec / "model", corner)]
                for corner in CORNERS}
        worst_sample, _ = spectrum.worst({sample: active for sample, active, _ in sfdr["tt"]})
        worst = dict(dies(spec / "model", "tt"))[worst_sample]
        active, held = die_records(worst)
        times, steps = record.read_wave(spec / "settling" / "tt" / "steps.txt")
        levels = {corner: worst_levels(spec / "model", corner) for corner in CORNERS}
    except (record.RecordError, ValueError, KeyError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    stamp = {"Software": "python3 -m sherot.curves", "Description": "drawn from the records of a signoff run"}

    # transfer error and INL
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    codes = np.arange(measure.CODES)
    for corner, values in curves.items():
        lsb = (values[-1] - values[0]) / (measure.CODES - 1)
        top.plot(codes, (values - values[0]) / NOMINAL_LSB - codes, linewidth=0.8, label=corner)
        bottom.plot(codes, linearity.endpoint_inl(values), linewidth=0.8,
                    label=f"{corner}, LSB {1e3 * lsb:.4f} mV")
    top.set_ylabel("error from 1 mV/code (LSB)")
    top.legend(fontsize=8)
    bottom.set_ylabel("endpoint INL (LSB)")
    bottom.set_xlabel("code (rotation held)")
    bottom.legend(fontsize=8)
    top.set_title("linearity bench, every leaf extracted, mismatch off", fontsize=10)
    save(figure, doc / "transfer.png", stamp)

    # spectrum of the worst die
    figure, axis = pyplot.subplots(figsize=(7, 3.8))
    bins = np.arange(units.SAMPLES // 2 + 1)
    axis.plot(bins, power_dbc(held), linewidth=0.6, color="tab:orange",
              label=f"rotation held, SFDR {spectrum.sfdr(held, units.CYCLES):.1f} dBc")
    axis.plot(bins, power_dbc(active), linewidth=0.6, color="tab:blue",
              label=f"rotation active, SFDR {spectrum.sfdr(active, units.CYCLES):.1f} dBc")
    axis.set_ylim(-130, 5)
    axis.set_xlabel("bin (4096 samples, tone in bin 193)")
    axis.set_ylabel("power (dBc)")
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title(f"model, worst of {len(sfdr['tt'])} dies at tt (sample {worst_sample}), period averages", fontsize=10)
    save(figure, doc / "spectrum_tt.png", stamp)

    # SFDR of every die
    figure, axis = pyplot.subplots(figsize=(7, 3.8))
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        samples = np.array([row[0] for row in sfdr[corner]])
        axis.plot(samples + offset, [row[1] for row in sfdr[corner]], "o", markersize=4, label=f"{corner}, active")
        axis.plot(samples + offset, [row[2] for row in sfdr[corner]], "x", markersize=4, label=f"{corner}, held")
    axis.axhline(55, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("sample (die)")
    axis.set_ylabel("SFDR (dBc)")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("model, -1 dBFS tone of 193 cycles in 4096 samples", fontsize=10)
    save(figure, doc / "sfdr_dies.png", stamp)

    # settling steps
    times, steps = np.array(times), np.array(steps)
    if times[-1] < SETTLING_EDGES[-1][2]:
        print(f"error: the settling record ends at {times[-1]:.4g} s, before its last step settles", file=sys.stderr)
        return 1
    (_, _, full_settled), (_, _, zero_settled) = SETTLING_EDGES[:2]
    lsb = float(np.interp(full_settled, times, steps) - np.interp(zero_settled, times, steps)) / 511
    figure, axis = pyplot.subplots(figsize=(7, 3.8))
    for edge, label, settled in SETTLING_EDGES:
        final = float(np.interp(settled, times, steps))
        window = (times >= edge - 10e-9) & (times <= edge + 150e-9)
        axis.plot(1e9 * (times[window] - edge), (steps[window] - final) / lsb, linewidth=0.8, label=label)
    axis.axvline(100, color="gray", linewidth=0.8, linestyle="--")
    axis.axhspan(-0.5, 0.5, color="gray", alpha=0.15, linewidth=0)
    axis.set_ylim(-3, 3)
    axis.set_xlabel("time after the rising clock edge (ns)")
    axis.set_ylabel("error from the final value (LSB)")
    axis.legend(fontsize=8)
    axis.set_title("settling bench at tt, every leaf extracted", fontsize=10)
    save(figure, doc / "settling_tt.png", stamp)

    # worst SFDR against level
    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(8, 3.4), sharey=True)
    print("corner mode " + " ".join(f"{level}dBFS" for level, _ in LEVELS))
    for axis, corner in zip(axes, CORNERS):
        for mode in MODES:
            worst = [levels[corner][mode, level] for level, _ in LEVELS]
            axis.plot([level for level, _ in LEVELS], worst, "o-", markersize=4, label=mode)
            print(f"{corner} {mode} " + " ".join(f"{value:.1f}" for value in worst))
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("tone level (dBFS)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"worst SFDR of {len(sfdr['tt'])} dies (dBc)")
    axes[0].legend(fontsize=8)
    save(figure, doc / "sfdr_levels.png", stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
