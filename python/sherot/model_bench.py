"""The model bench: one die's blocks on transistors, then the real-number model on the same die.

usage: python3 -m sherot.model_bench MODEL
Run by signoff for each corner and sample, from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. MODEL is the model's sample bench built by `make model`.

The blocks run in one transient of 150 ns holds (holds() below) that read every unit alone, both loads, the
output resistance, 32 codes of the tone, each held until settled, and a full-scale step. The model then runs over 4096
samples of the -1 dBFS tones of 193 and 1361 cycles with LW-DEM and with accumulated rotation, of the 193-cycle
tone with rotation held, and of the 193-cycle tone at -6 and -20 dBFS in all three modes. One more record holds
every code with accumulated rotation, for the tones at multiples of fs/7. Every LSB is the die's own differential
LSB, (V(511) - V(0)) / 511.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import record, spectrum, units

ROOT = Path(__file__).resolve().parents[2]
HOLD = 150e-9
EDGE = 10e-9
STEP_EDGE = 0.2e-9
STATIC_SAMPLES = [128 * index for index in range(32)]
SETTLING_WINDOW = 15e-9
SETTLING_POINTS = 1e-9
NOMINAL_WEIGHT = {name: current / 0.125e-6 for name, current in units.NOMINAL.items()}
FULL_CODE = 511
DEM_GAIN_DB = 6.0

# (dem_en, dem_acc) of each rotation mode
MODES = {"held": (0, 0), "active": (1, 0), "acc": (1, 1)}
LEVELS_DBFS = [-6, -20]
# (record, mode, cycles, level in dBFS)
TONES = [("active", "active", units.CYCLES, -1), ("held", "held", units.CYCLES, -1),
         ("active_1361", "active", 1361, -1), ("acc", "acc", units.CYCLES, -1), ("acc_1361", "acc", 1361, -1)]
TONES += [(f"{mode}_m{-level}", mode, units.CYCLES, level) for level in LEVELS_DBFS for mode in MODES]

# Each code is held for one settling turn of both rings and one turn that is read. The model settles within a
# sample, so the second turn already repeats exactly.
IDLE_SETTLE = 7
IDLE_HOLD = 7
IDLE_CODES = list(range(FULL_CODE + 1))


def idle_codes():
    """Every code, each held for IDLE_SETTLE + IDLE_HOLD samples, in climbing order."""
    return [code for code in IDLE_CODES for _ in range(IDLE_SETTLE + IDLE_HOLD)]


def tone_records(program, folder):
    """Every model record of the die in `folder`, by name: the tones of TONES and the idle record."""
    records = {}
    for name, mode, cycles, level in TONES:
        codes = units.tone_codes(cycles=cycles, amplitude=units.level_amplitude(level))
        records[name] = run_model(program, folder, name, codes, *MODES[mode])
    records["idle"] = run_model(program, folder, "idle", idle_codes(), *MODES["acc"])
    return records


def code_units(code):
    return set(units.selection(code, rotation=True))


def holds(samples=STATIC_SAMPLES):
    """(name, selected units) of each hold, in order: zero, every unit alone, the codes of the tone's `samples`,
    full scale, zero again and the full-scale step. The codes climb, so that each step is small."""
    rows = [("zero", set())]
    rows += [(f"unit {name}", {name}) for name in units.UNITS]
    codes = units.tone_codes()
    for sample in sorted(samples, key=lambda sample: (codes[sample], sample)):
        rows.append((f"sample {sample}", code_units(codes[sample])))
    every = set(units.UNITS)
    rows += [("full", every), ("zero again", set()), ("step", every)]
    return rows


def gate_sources(rows):
    """PWL drives of every switch gate through 2 kOhm, and a source whose breakpoints keep the time step short
    over the full-scale step. The gate that turns a switch on moves first."""
    lines = []
    last = len(rows) - 1
    for name in units.UNITS:
        drives = {"gp": [(0.0, "{vdd}")], "gn": [(0.0, "0")]}
        for index in range(1, len(rows)):
            was, now = name in rows[index - 1][1], name in rows[index][1]
            if was == now:
                continue
            edge = STEP_EDGE if index == last else EDGE
            start = index * HOLD
            first, second = ("gp", "gn") if now else ("gn", "gp")
            drives[first] += [(start, "{vdd}"), (start + edge, "0")]
            drives[second] += [(start + edge, "0"), (start + 2 * edge, "{vdd}")]
        for side, points in drives.items():
            text = " ".join(f"{time * 1e9:.3f}n {level}" for time, level in points)
            lines.append(f"v{side}_{name} {side}_drive_{name} 0 pwl({text})")
            lines.append(f"r{side}_{name} {side}_drive_{name} {side}_{name} 2k")
    return lines + tick_source(last * HOLD)


def tick_source(start):
    """A source whose breakpoints keep the time step short over the settling window from `start`."""
    ticks = np.arange(0.0, SETTLING_WINDOW, SETTLING_POINTS) + start
    return ["vtick tick 0 pwl(0 0 " + " ".join(f"{time * 1e9:.3f}n {index % 2}" for index, time in
                                                enumerate(ticks, 1)) + ")",
            "rtick tick 0 1meg"]


def deck(header, netlist, folder, rows):
    stop = len(rows) * HOLD
    (folder / "gates.inc").write_text("\n".join(gate_sources(rows)) + "\n")
    return "\n".join([
        "sherot model blocks: unit currents, loads, output resistance, 32 codes and a full-scale step",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'bench' / 'model_blocks.inc'}",
        ".include gates.inc",
        "* The charge tolerance is loosened as in the long decks. Every reading closes a hold, where the",
        "* output has settled.",
        ".option chgtol=1e-12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn outp_load outn_load vsense_p#branch vsense_n#branch",
        f"tran 10n {stop * 1e9:.3f}n 0 50n",
        "wrdata blocks.txt v(outp) v(outn) v(outp_load) v(outn_load) vsense_p#branch vsense_n#branch",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


COLUMNS = ["outp", "outn", "outp_load", "outn_load", "current_p", "current_n"]


def read_blocks(path, stop, columns=COLUMNS):
    """Time and the named columns of the blocks' record, which must reach the end of the run."""
    path = Path(path)
    if not path.is_file():
        raise record.RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise record.RecordError(f"{path}: a line is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 1 + len(columns) or not np.all(np.isfinite(table)):
        raise record.RecordError(f"{path}: expected rows of {1 + len(columns)} finite numbers")
    times = table[:, 0]
    if np.any(np.diff(times) < 0) or times[-1] < stop * (1 - 1e-9):
        raise record.RecordError(f"{path}: the run ends at {times[-1]:.4g} s, before {stop:.4g} s")
    return times, {name: table[:, index + 1] for index, name in enumerate(columns)}


def readings(times, waves, count, hold=HOLD):
    """Every column at the close of each hold."""
    closes = [(index + 1) * hold - 0.5e-9 for index in range(count)]
    return [{name: float(np.interp(close, times, wave)) for name, wave in waves.items()} for close in closes]


def settling(times, waves, start, hold=HOLD):
    """Time constant and delay from the 10% and 90% crossings of the full-scale step starting at `start`."""
    difference = waves["outp"] - waves["outn"]
    before = float(np.interp(start, times, difference))
    after = float(np.interp(start + hold - 0.5e-9, times, difference))
    if abs(after - before) < 0.1:
        raise ValueError(f"the full-scale step moves the output by {after - before:.3g} V only")
    window = (times >= start) & (times <= start + hold)
    span_times, span = times[window], (difference[window] - before) / (after - before)

    def crossing(level):
        above = np.nonzero(span >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"the step never crosses {level:.0%}")
        index = above[0]
        share = (level - span[index - 1]) / (span[index] - span[index - 1])
        return span_times[index - 1] + share * (span_times[index] - span_times[index - 1])

    early, late = crossing(0.1), crossing(0.9)
    time_constant = (late - early) / math.log(9)
    delay = early - start - time_constant * math.log(10 / 9)
    return time_constant, delay


def parameters(rows, values, times, waves, hold=HOLD, resolution=0.0):
    """The model's parameters of this die, and the array's readings by hold name."""
    by_name = {name: value for (name, _), value in zip(rows, values)}
    zero, full = by_name["zero"], by_name["full"]

    # Each unit is read alone near 0 V and all of them together at the full-scale voltage, and the difference
    # sets one output conductance, shared by the units in proportion to their weights.
    alone = {name: by_name[f"unit {name}"] for name in units.UNITS}
    shortfall = sum(alone[name]["current_p"] - zero["current_p"] for name in units.UNITS) - full["current_p"]
    lever = full["outp"] - sum(NOMINAL_WEIGHT[name] / FULL_CODE * alone[name]["outp"] for name in units.UNITS)
    conductance = shortfall / lever
    # a reading inside the holds' resolution stands as that resolution
    if abs(conductance) < resolution:
        conductance = resolution
    if not conductance > 0:
        raise ValueError(f"the output conductance reads {conductance:.3g} S, not positive")
    currents = {name: alone[name]["current_p"] - zero["current_p"]
                + conductance * NOMINAL_WEIGHT[name] / FULL_CODE * alone[name]["outp"] for name in units.UNITS}
    time_constant, delay = settling(times, waves, (len(rows) - 1) * hold, hold)
    model = {
        "currents": currents,
        "output_resistance": 1 / conductance,
        "load_p": full["outp_load"] / full["current_p"],
        "load_n": zero["outn_load"] / zero["current_n"],
        "time_constant_ns": time_constant * 1e9,
        "delay_ns": delay * 1e9,
    }
    return model, by_name


def parameter_lines(model):
    lines = []
    for segment, count in (("top", 7), ("mid", 7), ("lsb", 3)):
        lines += [f"current_{segment} {index} {repr(float(model['currents'][f'{segment}{index}']))}"
                  for index in range(count)]
    for name in ("output_resistance", "load_p", "load_n", "time_constant_ns", "delay_ns"):
        lines.append(f"{name} 0 {repr(float(model[name]))}")
    return lines


def run_model(program, folder, name, codes, dem_en, dem_acc=0):
    """The model's record of `codes` (period average and settled value of each sample), run on the die's
    parameters.txt in `folder`, with the logic's rotation mode set by dem_en and dem_acc."""
    code_path = folder / f"codes_{name}.txt"
    code_path.write_text("\n".join(map(str, codes)) + "\n")
    output = folder / f"model_{name}.txt"
    command = [str(program), f"+parameters={folder / 'parameters.txt'}", f"+codes={code_path}",
               f"+samples={len(codes)}", f"+dem_en={dem_en}", f"+dem_acc={dem_acc}", f"+record={output}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the model stopped on the {name} record (exit {result.returncode})")
    return read_model_record(output, len(codes))


def read_model_record(path, samples):
    """(period averages, settled values) of a model record of exactly `samples` rows numbered from 0."""
    table = record.read_columns(path, samples, columns=3)
    for expected, row in enumerate(table):
        if row[0] != expected:
            raise record.RecordError(f"{path}: row {expected + 1} is numbered {row[0]:g}")
    return np.array([row[1] for row in table]), np.array([row[2] for row in table])


def simulate(folder, name):
    """Runs NAME.sp in `folder` with its log in NAME.log; an error, a stall or an abort fails the run."""
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "rror" in line or "too small" in line or "aborted" in line]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"the {name} run failed: {failed[0] if failed else f'exit {result.returncode}'}")


def setting(arguments, usage):
    """(model program, header, netlist, run folder) of a command bench run by signoff; exits with a message where
    one is missing."""
    if len(arguments) != 1:
        print(usage, file=sys.stderr)
        raise SystemExit(2)
    program = Path(arguments[0]).resolve()
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        raise SystemExit(2) from None
    if not program.is_file():
        print(f"error: no model at {program}; run make model", file=sys.stderr)
        raise SystemExit(1)
    return program, header, netlist, Path(folder)


def run_blocks(header, netlist, folder):
    """Runs the blocks of one die in `folder` and writes the model's parameters.txt there; returns the
    parameters and the array's readings by hold name."""
    rows = holds()
    (folder / "blocks.sp").write_text(deck(header, netlist, folder, rows))
    simulate(folder, "blocks")
    times, waves = read_blocks(folder / "blocks.txt", len(rows) * HOLD)
    model, by_name = parameters(rows, readings(times, waves, len(rows)), times, waves)
    (folder / "parameters.txt").write_text("\n".join(parameter_lines(model)) + "\n")
    return model, by_name


def signed_lsb(by_name):
    """(V(511) - V(0)) / 511 from the array's readings, negative where outp and outn are crossed."""
    full, zero = by_name["full"], by_name["zero"]
    return (full["outp"] - full["outn"] - zero["outp"] + zero["outn"]) / FULL_CODE


def differential_lsb(by_name):
    """The die's own differential LSB, (V(511) - V(0)) / 511, from the array's readings."""
    lsb = signed_lsb(by_name)
    if not lsb > 0:
        raise ValueError(f"the differential LSB reads {lsb:.3g} V, not positive")
    return lsb


def figures(model, by_name, records):
    lsb = differential_lsb(by_name)
    average, settled = records["active"]
    errors = [abs(by_name[f"sample {sample}"]["outp"] - by_name[f"sample {sample}"]["outn"] - settled[sample]) / lsb
              for sample in STATIC_SAMPLES]
    active = spectrum.sfdr(average, units.CYCLES)
    held = spectrum.sfdr(records["held"][0], units.CYCLES)
    accumulated = spectrum.sfdr(records["acc"][0], units.CYCLES)
    idle_dbfs, idle_code, idle_multiple = spectrum.idle_tone(records["idle"][0], IDLE_CODES, IDLE_SETTLE, IDLE_HOLD,
                                                             (FULL_CODE / 2) * lsb)
    values = {
        "sfdr_dbc": active,
        "sfdr_held_dbc": held,
        "sfdr_1361_dbc": spectrum.sfdr(records["active_1361"][0], 1361),
        "dem_gain_db": active - held,
        "dem_gain_hit": 1 if active - held >= DEM_GAIN_DB else 0,
        "sfdr_acc_dbc": accumulated,
        "sfdr_acc_1361_dbc": spectrum.sfdr(records["acc_1361"][0], 1361),
        "acc_gain_db": accumulated - held,
        "acc_gain_hit": 1 if accumulated - held >= DEM_GAIN_DB else 0,
    }
    for level in LEVELS_DBFS:
        for mode, label in (("held", "held_"), ("active", ""), ("acc", "acc_")):
            values[f"sfdr_{label}m{-level}_dbc"] = spectrum.sfdr(records[f"{mode}_m{-level}"][0], units.CYCLES)
    values.update({
        "idle_tone_dbfs": idle_dbfs,
        "idle_tone_code": idle_code,
        "idle_tone_multiple": idle_multiple,
        "static_error_lsb": max(errors),
        "lsb_mv": lsb * 1e3,
        "load_p_ohm": model["load_p"],
        "load_n_ohm": model["load_n"],
        "output_resistance_mohm": model["output_resistance"] / 1e6,
        "time_constant_ns": model["time_constant_ns"],
        "delay_ns": model["delay_ns"],
    })
    array = units.figures(model["currents"])
    values.update({
        "finger_var": array["finger_var"],
        "gain_error_pct": array["gain_error_pct"],
        "static_sfdr_dbc": array["sfdr_active_dbc"],
        "static_sfdr_held_dbc": array["sfdr_held_dbc"],
        "static_dem_gain_db": array["dem_gain_db"],
    })
    return values


FORMATS = {"finger_var": "{:.4e}", "gain_error_pct": "{:.4f}", "dem_gain_hit": "{:d}", "acc_gain_hit": "{:d}",
           "idle_tone_code": "{:d}", "idle_tone_multiple": "{:d}", "static_error_lsb": "{:.4f}",
           "lsb_mv": "{:.5f}", "load_p_ohm": "{:.2f}", "load_n_ohm": "{:.2f}", "output_resistance_mohm": "{:.2f}",
           "time_constant_ns": "{:.3f}", "delay_ns": "{:.3f}"}


def main(arguments):
    program, header, netlist, folder = setting(arguments, __doc__.strip().split("\n")[2])
    try:
        model, by_name = run_blocks(header, netlist, folder)
        records = tone_records(program, folder)
        values = figures(model, by_name, records)
    except (record.RecordError, ValueError, RuntimeError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print("unit currents (uA): " + " ".join(f"{name} {1e6 * model['currents'][name]:.5f}" for name in units.UNITS))
    for name, value in values.items():
        print(f"{name} = {FORMATS.get(name, '{:.2f}').format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
