"""Test codes for the DAC benches.

usage: python3 -m sherot.stimulus [BENCH] > bench/BENCH_codes.inc
writes the code pins' sources of the convert bench (the default), of the convert_acc bench or of the pair's convert_iq
bench, or the pair's select lines of the crosstalk bench (crosstalk, or crosstalk_quiet with the stepping channel
held at its rest code).
"""

import math
import sys

FULL_CODE = 511
PERIOD = 250e-9
LEAD_IN = 2 * PERIOD
CHANGE = 10e-9
EDGE = 1e-9

# samples of the coded sine of each bench, 7 cycles in every record
SAMPLES = {"convert": 128, "convert_acc": 64, "convert_iq": 64}
CYCLES = 7


def coded_sine(samples=128, cycles=7, phase=0.0):
    """Offset-binary codes of a full-scale sine, round(255.5 + 255.5 sin(2 pi cycles k / samples + phase))."""
    middle = FULL_CODE / 2
    return [
        math.floor(middle + middle * math.sin(2 * math.pi * cycles * k / samples + phase) + 0.5)
        for k in range(samples)
    ]


def bits(code, width=9):
    """The code's bits, least significant first."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def pwl_sources(codes, level="{vddd}", pin="code"):
    """One PWL source for each code pin (pin0 to pin8). Sample k is set CHANGE after the rising edge that opens its
    period, so it is steady through the falling edge that registers it; code 0 stands before the first sample."""
    lines = []
    for bit in range(9):
        points, last = ["0 0"], 0
        for k, code in enumerate(codes):
            value = bits(code)[bit]
            if value != last:
                start = (LEAD_IN + k * PERIOD + CHANGE) * 1e9
                points.append(f"{start:g}n {level if last else 0} {start + EDGE * 1e9:g}n {level if value else 0}")
                last = value
        lines.append(f"v{pin}{bit} {pin}_source{bit} 0 pwl(")
        lines += [f"+ {point}" for point in points] + ["+ )"]
        lines.append(f"r{pin}{bit} {pin}_source{bit} {pin}{bit} 50")
    return lines


def bench_codes(bench):
    """The coded sine of a bench named in SAMPLES."""
    return coded_sine(SAMPLES[bench], CYCLES)


def iq_codes():
    """The pair's coded tone, a cosine on i and a sine on q."""
    samples = SAMPLES["convert_iq"]
    return {"i": coded_sine(samples, CYCLES, math.pi / 2), "q": coded_sine(samples, CYCLES)}


def iq_sources():
    codes = iq_codes()
    return pwl_sources(codes["i"], pin="code_i") + pwl_sources(codes["q"], pin="code_q")


# crosstalk bench: in each of its two runs one channel is held at a full-scale code while the other rests at
# mid-scale, steps 0 and 511 in turn for CROSSTALK_STEPS periods from CROSSTALK_START, and rests again
CROSSTALK_HELD = {"i": 0, "q": 511}
CROSSTALK_REST = {"i": 256, "q": 255}
CROSSTALK_START = 2
CROSSTALK_STEPS = 16
CROSSTALK_PERIODS = CROSSTALK_START + CROSSTALK_STEPS + 1
SELECT_CHANGE = 125.5e-9
SELECT_EDGE = 0.2e-9
SELECT_LINES = [f"sel_top{k}" for k in range(7)] + [f"sel_mid{k}" for k in range(7)] + [f"sel_lsb{k}" for k in range(3)]


def selection(code):
    """{select line: level} of a code at rotation zero, as the logic sets it with dem_en low."""
    bits(code)

    def spread(value):
        return [value & 1] + [(value >> 1) & 1] * 2 + [(value >> 2) & 1] * 4

    levels = spread(code >> 6) + spread((code >> 3) & 7) + [(code >> bit) & 1 for bit in range(3)]
    return dict(zip(SELECT_LINES, levels))


def stepping_codes(channel, quiet=False):
    """A channel's code in each period of the run where it steps; quiet holds it at its rest code throughout."""
    rest = CROSSTALK_REST[channel]
    steps = [rest if quiet else FULL_CODE * (k % 2) for k in range(CROSSTALK_STEPS)]
    return [rest] * CROSSTALK_START + steps + [rest] * (CROSSTALK_PERIODS - CROSSTALK_START - CROSSTALK_STEPS)


def crosstalk_sources(quiet=False):
    """One PWL source and 2 kOhm for each select line of both channels. The deck's parameter q_steps picks the
    run: 0 for i stepping while q is held, 1 for the reverse. A line moves SELECT_CHANGE after the rising edge
    before the period that applies its level, as the logic's output stage moves after the falling edge."""
    stepping = {"i": "(1-q_steps)", "q": "q_steps"}
    held = {"i": "q_steps", "q": "(1-q_steps)"}
    lines = []
    for channel in ("i", "q"):
        held_levels = selection(CROSSTALK_HELD[channel])
        codes = stepping_codes(channel, quiet)
        for line in SELECT_LINES:
            def level(code):
                high_stepping, high_held = selection(code)[line], held_levels[line]
                if high_stepping and high_held:
                    return "{vddd}"
                if high_stepping or high_held:
                    return "{vddd*%s}" % (stepping[channel] if high_stepping else held[channel])
                return "0"

            levels = [level(code) for code in codes]
            points = [f"0 {levels[0]}"]
            for period in range(1, len(levels)):
                if levels[period] != levels[period - 1]:
                    start = ((period - 1) * PERIOD + SELECT_CHANGE) * 1e9
                    points.append(f"{start:g}n {levels[period - 1]} {start + SELECT_EDGE * 1e9:g}n {levels[period]}")
            name = f"{line}_{channel}"
            lines.append(f"v{name} {name}_source 0 pwl(")
            lines += [f"+ {point}" for point in points] + ["+ )"]
            lines.append(f"r{name} {name}_source {name} 2k")
    return lines


GENERATORS = {
    "convert": lambda: pwl_sources(bench_codes("convert")),
    "convert_acc": lambda: pwl_sources(bench_codes("convert_acc")),
    "convert_iq": iq_sources,
    "crosstalk": crosstalk_sources,
    "crosstalk_quiet": lambda: crosstalk_sources(quiet=True),
}


def main(arguments):
    if len(arguments) > 1 or arguments and arguments[0] not in GENERATORS:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    bench = arguments[0] if arguments else "convert"
    command = " ".join(["python3 -m sherot.stimulus", *arguments])
    what = "select lines" if bench.startswith("crosstalk") else "code pins"
    print(f"* {what} of the {bench} bench, generated by {command}")
    print("\n".join(GENERATORS[bench]()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
