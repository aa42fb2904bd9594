"""The linearity sweep, run as parallel pieces of its Gray-order index range.

usage: python3 -m sherot.sweep DECK PIECES
Run from the project root by the sign-off tool, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
Every piece is one ngspice process on one thread, holding each code of its range until it settles
(sherot.staircase). A piece that stops with 'timestep too small' is resumed, at most RESUMES times, from the
operating point of the code it was holding. Prints inl_lsb, the summed analysis time and the resumes.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, record, staircase

CODES = measure.CODES
CODE_FILE = "linearity_codes.inc"
RUN = re.compile(r"(?m)^tran (\S+) (\S+)$")
INCLUDE = re.compile(rf"(?m)^\.include {re.escape(CODE_FILE)}$")
DEFAULTS = re.compile(r"(?m)^\.param vdd=\S+ vddd=\S+$")
FAILURE = re.compile(r"(?m)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|cannot open", re.I)
TAIL = 5e-9
RESUMES = 3
STALL = re.compile(r"timestep too small", re.I)


def pieces(count):
    """Contiguous index ranges that cover 0 to 511 once."""
    if not 1 <= count <= CODES:
        raise ValueError(f"pieces must be 1 to {CODES}, not {count}")
    edges = [round(CODES * part / count) for part in range(count + 1)]
    return [(edges[part], edges[part + 1] - 1) for part in range(count)]


def piece_deck(template, root, first, last, header, netlist):
    """The deck of one piece; its code file is written beside it."""
    title, body = template.split("\n", 1)
    if len(RUN.findall(body)) != 1 or len(INCLUDE.findall(body)) != 1 or len(DEFAULTS.findall(body)) != 1:
        raise ValueError(f"the deck must hold one 'tran STEP STOP' line, one '.include {CODE_FILE}' line "
                         "and one '.param vdd= vddd=' line")
    stop = staircase.schedule(first, last)[-1][1] + TAIL
    body = DEFAULTS.sub("", body).replace("../spice/", f"{root}/spice/")
    body = RUN.sub(lambda found: f"tran {found[1]} {stop * 1e9:.3f}n", body)
    body = body.replace(".end\n", f'.include "{header}"\n.include "{netlist}"\n.end\n')
    return f"{title} (indices {first} to {last})\n{body}"


def read_wave(path):
    """Time and value columns of a wrdata record."""
    path = Path(path)
    if not path.is_file():
        raise record.RecordError(f"{path}: no such record")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise record.RecordError(f"{path}:{number}: expected two numbers, found {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)) or (times and time < times[-1]):
            raise record.RecordError(f"{path}:{number}: not a finite, rising time point in {line.strip()!r}")
        times.append(time)
        values.append(value)
    return times, values


def piece_rows(place, first, last, partial=False):
    """The samples of a piece; with partial, those that its waveform reaches, for a run that stopped early."""
    times, values = read_wave(place / "wave.txt")
    rows = staircase.schedule(first, last)
    if partial:
        rows = [row for row in rows if times and row[1] <= times[-1]]
    try:
        return staircase.samples(times, values, rows) if rows else []
    except ValueError as error:
        raise record.RecordError(f"{place / 'wave.txt'}: {error}") from None


def failure(log):
    found = FAILURE.search(log)
    return found[0].strip() if found else ""


def start(place, template, root, first, last):
    place.mkdir(exist_ok=True)
    (place / CODE_FILE).write_text("\n".join(staircase.sources(first, last)) + "\n")
    (place / "run.sp").write_text(piece_deck(template, root, first, last,
                                             os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(place / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)


def finish(place, first, last, process, resumes):
    """(rows, seconds, resume_from or None, error or None) of one finished run."""
    process.wait()
    text = (place / "run.log").read_text(errors="replace")
    seconds = sum(float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", text))
    problem = failure(text)
    try:
        if process.returncode == 0 and not problem:
            return piece_rows(place, first, last), seconds, None, None
        if STALL.search(problem) and resumes < RESUMES:
            rows = piece_rows(place, first, last, partial=True)
            return rows, seconds, first + len(rows), None
    except record.RecordError as error:
        return [], seconds, None, str(error)
    return [], seconds, None, f"{place.name}: exit {process.returncode}, {problem or 'no message'}"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    deck, count = Path(arguments[0]), int(arguments[1])
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    template = deck.read_text()
    runs = []
    for number, (first, last) in enumerate(pieces(count)):
        place = folder / f"piece{number}"
        runs.append((place, first, last, 0, start(place, template, root, first, last)))

    rows, seconds, failed, resumed = [], 0.0, [], []
    while runs:
        place, first, last, resumes, process = runs.pop(0)
        found, spent, resume_from, error = finish(place, first, last, process, resumes)
        rows += found
        seconds += spent
        if error:
            failed.append(error)
        elif resume_from is not None:
            resumed.append(f"{place.name} at index {resume_from}")
            again = place.parent / f"{place.name.split('_')[0]}_resume{resumes + 1}"
            runs.append((again, resume_from, last, resumes + 1, start(again, template, root, resume_from, last)))
    if failed:
        print("error: " + "; ".join(failed), file=sys.stderr)
        return 1
    for note in resumed:
        print(f"note: resumed after 'timestep too small': {note}")

    merged = folder / "transfer.txt"
    merged.write_text("".join(f" {code:d} {value:.10e}\n" for code, value in rows))
    try:
        inl = measure.inl(merged)
    except (record.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {inl:.4f}")
    print(f"analysis_seconds = {seconds:.1f}")
    print(f"resumes = {len(resumed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
