"""The pair's model bench: one die's bias, both channels and both loads on transistors, then each channel's
real-number model on a complex tone.

usage: python3 -m sherot.iq_bench MODEL
Run by signoff for each corner and sample, from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. MODEL is the model's sample bench built by `make model`.

The pair runs in one transient of the single channel's holds without its tone codes, through spice/sherot_iq.spice
with a sherot_channel of the bench's own (bench/iq_blocks.inc) that drives each switch pair from its select line
through 2 kOhm, and unit k of both channels is selected in the same hold. The delay of the full-scale step is read
from the select lines' edge. A channel
whose outputs are crossed reads a negative LSB and keeps its sign in every figure.
"""

import math
import sys

import numpy as np

from . import model_bench, record, spectrum, units

# The shared bias recovers from a kick of both channels with a time constant near 360 ns, so each hold
# is long enough for that to fade far below the readings' resolution.
HOLD = 2e-6
# The pair's holds read the output conductance within about 3 nS of zero (-2.7 to +1.2 nS over 60 dies), so a
# reading inside 5 nS is taken as 5 nS (200 MOhm), which moves a code by under 2e-5 of full scale.
CONDUCTANCE_RESOLUTION = 5e-9
CHANNELS = ("i", "q")
COLUMNS = [f"{name}_{channel}" for channel in CHANNELS for name in model_bench.COLUMNS]
CROSSED = {"outp": "outn", "outn": "outp", "outp_load": "outn_load", "outn_load": "outp_load",
           "current_p": "current_n", "current_n": "current_p"}
# (dem_en, dem_acc) of LW-DEM
MODE = model_bench.MODES["active"]


def holds():
    return model_bench.holds(samples=())


def tone(cycles=units.CYCLES, amplitude=units.AMPLITUDE, samples=units.SAMPLES):
    """(i, q) codes of a complex tone, i = cos and q = sin, each rounded as units.tone_codes rounds the sine."""
    sine = units.tone_codes(samples, cycles, amplitude)
    cosine = [math.floor(255.5 + amplitude * math.cos(2 * math.pi * cycles * k / samples) + 0.5)
              for k in range(samples)]
    return cosine, sine


def select_sources(rows):
    """PWL drives of both channels' select lines through 2 kOhm, one source a unit, with the clock pin held high,
    and a source whose breakpoints keep the time step short over the full-scale step."""
    last = len(rows) - 1
    lines = []
    for name in units.UNITS:
        points = [(0.0, "0")]
        for index in range(1, len(rows)):
            was, now = name in rows[index - 1][1], name in rows[index][1]
            if was == now:
                continue
            edge = model_bench.STEP_EDGE if index == last else model_bench.EDGE
            points += [(index * HOLD, "{vddd}" if was else "0"), (index * HOLD + edge, "{vddd}" if now else "0")]
        text = " ".join(f"{time * 1e9:.3f}n {level}" for time, level in points)
        lines.append(f"vsel_{name} sel_source_{name} 0 pwl({text})")
        lines += [f"rsel_{name}_{channel} sel_source_{name} sel_{name}_{channel} 2k" for channel in CHANNELS]
    lines.append("vclk clk 0 {vdd}")
    return lines + model_bench.tick_source(last * HOLD)


def vectors(channel):
    return [f"outp_{channel}", f"outn_{channel}", f"outp_{channel}_load", f"outn_{channel}_load",
            f"vsense_p_{channel}#branch", f"vsense_n_{channel}#branch"]


def deck(header, netlist, folder, rows):
    stop = len(rows) * HOLD
    (folder / "selects.inc").write_text("\n".join(select_sources(rows)) + "\n")
    saved = [vector for channel in CHANNELS for vector in vectors(channel)]
    written = [f"v({vector})" if "#" not in vector else vector for vector in saved]
    return "\n".join([
        "sherot pair model blocks: both channels' unit currents, loads, output resistance and a full-scale step",
        f".include {header}",
        f".include {netlist}",
        f".include {model_bench.ROOT / 'bench' / 'iq_blocks.inc'}",
        ".include selects.inc",
        "* The charge tolerance is loosened as in the long decks. Every reading closes a hold, where the",
        "* output has settled.",
        ".option chgtol=1e-12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"tran 10n {stop * 1e9:.3f}n 0 50n",
        "wrdata blocks.txt " + " ".join(written),
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


def channel_waves(waves, channel):
    return {name: waves[f"{name}_{channel}"] for name in model_bench.COLUMNS}


def channel_model(rows, times, waves):
    """(model parameters, signed differential LSB) of one channel. A channel whose outputs are crossed is
    modelled with its outputs named the other way round, and its LSB is negative."""
    by_name = dict(zip((name for name, _ in rows), model_bench.readings(times, waves, len(rows), HOLD)))
    lsb = model_bench.signed_lsb(by_name)
    if not math.isfinite(lsb) or lsb == 0:
        raise ValueError(f"the differential LSB reads {lsb:.3g} V")
    if lsb < 0:
        waves = {CROSSED[name]: wave for name, wave in waves.items()}
    model, _ = model_bench.parameters(rows, model_bench.readings(times, waves, len(rows), HOLD), times, waves, HOLD, CONDUCTANCE_RESOLUTION)
    return model, lsb


def image_rejection(in_phase, quadrature, cycles=units.CYCLES):
    """Tone over image in dBc of the coherent complex record i + jq: the power at +cycles over that at -cycles.
    A record whose tone turns the other way reads negative."""
    in_phase, quadrature = np.asarray(in_phase, float), np.asarray(quadrature, float)
    if in_phase.ndim != 1 or in_phase.shape != quadrature.shape or in_phase.size < 8:
        raise ValueError("i and q must be single columns of the same eight or more samples")
    if not (np.all(np.isfinite(in_phase)) and np.all(np.isfinite(quadrature))):
        raise ValueError("the record holds a non-finite sample")
    if not 0 < cycles < in_phase.size / 2:
        raise ValueError(f"tone bin {cycles} lies outside 1 to {in_phase.size // 2 - 1}")
    power = np.abs(np.fft.fft(in_phase + 1j * quadrature)) ** 2
    tone_power, image_power = power[cycles], power[-cycles]
    if tone_power == 0 and image_power == 0:
        raise ValueError("the record holds no tone")
    if image_power == 0:
        return math.inf
    if tone_power == 0:
        return -math.inf
    return float(10 * np.log10(tone_power / image_power))


def run_blocks(header, netlist, folder):
    """Runs the pair of one die in `folder`; returns each channel's (parameters, signed LSB) by channel, with
    its parameters.txt written to the channel's own folder."""
    rows = holds()
    (folder / "blocks.sp").write_text(deck(header, netlist, folder, rows))
    model_bench.simulate(folder, "blocks")
    times, waves = model_bench.read_blocks(folder / "blocks.txt", len(rows) * HOLD, COLUMNS)
    channels = {}
    for channel in CHANNELS:
        model, lsb = channel_model(rows, times, channel_waves(waves, channel))
        (folder / channel).mkdir(exist_ok=True)
        (folder / channel / "parameters.txt").write_text("\n".join(model_bench.parameter_lines(model)) + "\n")
        channels[channel] = (model, lsb)
    return channels


def figures(channels, averages):
    """The pair's figures from each channel's (parameters, signed LSB) and its signed record of period
    averages."""
    lsb = {channel: channels[channel][1] for channel in CHANNELS}
    values = {
        "gain_match_pct": 100 * (lsb["i"] / lsb["q"] - 1),
        "image_rejection_dbc": image_rejection(averages["i"], averages["q"]),
    }
    for channel in CHANNELS:
        values[f"sfdr_{channel}_dbc"] = spectrum.sfdr(averages[channel], units.CYCLES)
    for channel in CHANNELS:
        model = channels[channel][0]
        values[f"lsb_{channel}_mv"] = lsb[channel] * 1e3
        values[f"gain_error_{channel}_pct"] = 100 * (sum(model["currents"].values()) / units.FULL_SCALE - 1)
        values[f"time_constant_{channel}_ns"] = model["time_constant_ns"]
        values[f"delay_{channel}_ns"] = model["delay_ns"]
        values[f"output_resistance_{channel}_mohm"] = model["output_resistance"] / 1e6
    return values


FORMATS = {name: "{:.4f}" for name in ("gain_match_pct", "gain_error_i_pct", "gain_error_q_pct")}
FORMATS.update({name: "{:.5f}" for name in ("lsb_i_mv", "lsb_q_mv")})
FORMATS.update({f"{name}_{channel}_ns": "{:.3f}" for name in ("time_constant", "delay") for channel in CHANNELS})


def main(arguments):
    program, header, netlist, folder = model_bench.setting(arguments, __doc__.strip().split("\n")[3])
    try:
        channels = run_blocks(header, netlist, folder)
        averages = {}
        for channel, codes in zip(CHANNELS, tone()):
            average, _ = model_bench.run_model(program, folder / channel, "tone", codes, *MODE)
            averages[channel] = math.copysign(1, channels[channel][1]) * average
        values = figures(channels, averages)
    except (record.RecordError, ValueError, RuntimeError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for channel in CHANNELS:
        currents = channels[channel][0]["currents"]
        print(f"unit currents of {channel} (uA): "
              + " ".join(f"{name} {1e6 * currents[name]:.5f}" for name in units.UNITS))
    for name, value in values.items():
        print(f"{name} = {FORMATS.get(name, '{:.2f}').format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
