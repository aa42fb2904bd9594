"""Figures of the crosstalk bench.

usage: python3 -m sherot.crosstalk DIRECTORY
DIRECTORY holds the bench's records i_steps.txt and q_steps.txt (time, v(outp_i) - v(outn_i), time,
v(outp_q) - v(outn_q)), one for each run; prints crosstalk_lsb, peak_lsb and each held channel's figures.
"""

import sys
from pathlib import Path

import numpy as np

from . import record, stimulus

PERIOD = stimulus.PERIOD
REFERENCE = range(stimulus.CROSSTALK_START)
JUDGED = range(stimulus.CROSSTALK_START, stimulus.CROSSTALK_PERIODS)
SETTLED = 240e-9
RECORDS = {"i": "i_steps.txt", "q": "q_steps.txt"}
OTHER = {"i": "q", "q": "i"}


def waves(path):
    """{channel: (times, values)} of one run's record, checked to span every period of the run."""
    times, (difference_i, difference_q) = record.read_waves(path, 2)
    end = stimulus.CROSSTALK_PERIODS * PERIOD
    if not times or times[0] > 0 or times[-1] < end * (1 - 1e-9):
        raise record.RecordError(f"{path}: the record does not span 0 to {end * 1e9:g} ns")
    times = np.array(times)
    return {"i": (times, np.array(difference_i)), "q": (times, np.array(difference_q))}


def window(times, values, start, stop):
    """The wave over start to stop, with its ends interpolated."""
    inside = (times > start) & (times < stop)
    edge_times = np.concatenate(([start], times[inside], [stop]))
    edge_values = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return edge_times, edge_values


def period_average(times, values, period):
    """Average from the rising clock edge that opens the period to the next one."""
    span_times, span_values = window(times, values, period * PERIOD, (period + 1) * PERIOD)
    return np.trapezoid(span_values, span_times) / PERIOD


def stepping_lsb(channel, times, values):
    """Differential LSB of a channel in the run where it steps, from its last settled 0 and 511 samples."""
    last = stimulus.CROSSTALK_START + stimulus.CROSSTALK_STEPS - 1
    codes = {stimulus.stepping_codes(channel)[period]: period for period in (last - 1, last)}
    if sorted(codes) != [0, stimulus.FULL_CODE]:
        raise ValueError("the last two steps are not codes 0 and 511")
    level = {code: np.interp(period * PERIOD + SETTLED, times, values) for code, period in codes.items()}
    return (level[stimulus.FULL_CODE] - level[0]) / stimulus.FULL_CODE


def held_figures(times, values, lsb):
    """(largest deviation of a judged period's average from the reference periods' average, largest deviation
    inside a judged period from the last reference period at the same phase), both in LSB."""
    reference = np.mean([period_average(times, values, period) for period in REFERENCE])
    deviation = max(abs(period_average(times, values, period) - reference) for period in JUDGED)
    phases = np.linspace(0, PERIOD, 5001)
    last_reference = np.interp(REFERENCE[-1] * PERIOD + phases, times, values)
    peak = max(np.max(np.abs(np.interp(period * PERIOD + phases, times, values) - last_reference)) for period in JUDGED)
    return deviation / abs(lsb), peak / abs(lsb)


def figures(directory):
    runs = {channel: waves(Path(directory) / name) for channel, name in RECORDS.items()}
    lsb = {channel: stepping_lsb(channel, *runs[channel][channel]) for channel in runs}
    result = {}
    for stepping, held in OTHER.items():
        result[held] = held_figures(*runs[stepping][held], lsb[held])
    return {
        "crosstalk_lsb": max(deviation for deviation, _ in result.values()),
        "peak_lsb": max(peak for _, peak in result.values()),
        "crosstalk_i_lsb": result["i"][0],
        "crosstalk_q_lsb": result["q"][0],
        "peak_i_lsb": result["i"][1],
        "peak_q_lsb": result["q"][1],
        "lsb_i_mv": 1e3 * lsb["i"],
        "lsb_q_mv": 1e3 * lsb["q"],
    }


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except (record.RecordError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
