"""Plot of the convert bench's settled samples against their fitted line.

usage: python3 -m sherot.plot SAMPLES PNG
"""

import sys

import numpy as np

from . import linearity, record, stimulus


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = np.array(stimulus.coded_sine(), float)
    table = np.array(record.read_columns(arguments[0], codes.size))
    values = table[:, 1]
    errors = linearity.line_errors(codes, values)
    gain, offset = np.polyfit(codes, values, 1)

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5.5), sharex=True, height_ratios=[2, 1])
    samples = np.arange(codes.size)
    top.plot(samples, 1e3 * values, "o", markersize=3, label="v(outp) - v(outn)")
    top.plot(samples, 1e3 * (offset + gain * codes), "-", linewidth=0.8, label="fitted line at the code")
    top.set_ylabel("output (mV)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(samples, errors, "o-", markersize=3, linewidth=0.6)
    bottom.axhline(1, color="gray", linewidth=0.6, linestyle="--")
    bottom.axhline(-1, color="gray", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sample")
    top.set_title(f"convert bench, settled samples, largest error {abs(linearity.worst(errors)):.3f} LSB", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
