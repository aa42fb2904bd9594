"""Figures of the bench records.

usage: python3 -m sherot.measure fit|fit_acc|fit_iq|inl|held RECORD
fit: RECORD holds the 128 settled samples of the coded sine (time, v(outp) - v(outn)); prints max_error_lsb.
fit_acc: the same for the 64 settled samples of the convert_acc bench.
fit_iq: RECORD holds the pair's 64 settled samples (time, v(outp_i) - v(outn_i), time, v(outp_q) - v(outn_q)) of the
coded cosine on i and sine on q; prints max_error_lsb_i and max_error_lsb_q.
inl: RECORD holds the outputs of all 512 codes, each once, in any order (code, v(outp) - v(outn)); prints inl_lsb.
held: RECORD is the linearity bench's waveform (time, v(outp) - v(outn)), sampled at the close of each code's
hold (sherot.staircase); prints inl_lsb.
"""

import sys

from . import linearity, record, staircase, stimulus

CODES = stimulus.FULL_CODE + 1


def line_error(codes, values):
    """Largest error of the settled samples from the line fitted to them for gain and offset, in LSB."""
    return abs(linearity.worst(linearity.line_errors(codes, values)))


def fitted_error(path, bench="convert"):
    codes = stimulus.bench_codes(bench)
    table = record.read_columns(path, len(codes))
    return line_error(codes, [value for _, value in table])


def worst_inl(by_code):
    """Largest endpoint |INL| of a transfer given as {code: output} over every code."""
    return abs(linearity.worst(linearity.endpoint_inl([by_code[code] for code in range(CODES)])))


def inl(path):
    table = record.read_columns(path, CODES)
    codes = [round(code) for code, _ in table]
    if sorted(codes) != list(range(CODES)) or any(abs(code - exact) > 1e-3 for code, (exact, _) in zip(codes, table)):
        raise record.RecordError(f"{path}: the codes are not 0 to {CODES - 1}, each once")
    return worst_inl(dict(zip(codes, (value for _, value in table))))


def held_outputs(path):
    """{code: output} of the linearity bench's waveform, sampled at the close of each code's hold."""
    times, values = record.read_wave(path)
    try:
        rows = staircase.samples(times, values, staircase.schedule(0, CODES - 1))
    except ValueError as error:
        raise record.RecordError(f"{path}: {error}") from None
    return dict(rows)


def held_inl(path):
    return worst_inl(held_outputs(path))


def fitted_error_acc(path):
    return fitted_error(path, "convert_acc")


def fitted_errors_iq(path):
    """{channel: largest settled-sample error from its own fitted line} of the pair's record."""
    codes = stimulus.iq_codes()
    table = record.read_columns(path, len(codes["i"]), columns=4)
    if any(time_i != time_q for time_i, _, time_q, _ in table):
        raise record.RecordError(f"{path}: the two channels' sample times differ")
    values = {"i": [row[1] for row in table], "q": [row[3] for row in table]}
    return {channel: line_error(codes[channel], values[channel]) for channel in "iq"}


def single(name, measure):
    return lambda path: {name: measure(path)}


FIGURES = {
    "fit": single("max_error_lsb", fitted_error),
    "fit_acc": single("max_error_lsb", fitted_error_acc),
    "fit_iq": lambda path: {f"max_error_lsb_{channel}": error for channel, error in fitted_errors_iq(path).items()},
    "inl": single("inl_lsb", inl),
    "held": single("inl_lsb", held_inl),
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in FIGURES:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    try:
        figures = FIGURES[arguments[0]](arguments[1])
    except (record.RecordError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
