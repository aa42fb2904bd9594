"""Each block's shortest bench at the corner crossings that the supply and temperature ranges allow.

usage: python3 -m sherot.crossings [JOBS]
Run from the project root. Writes a configuration of the crossings into build/crossings/, runs `signoff sim` once
for each bench and crossing (JOBS at a time, 1 to 3, default 3), and writes doc/crossings.rst. Exits 1 when any
figure is missed or could not be read.
"""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/sherot.toml")
FOLDER = Path("build/crossings")
PAGE = Path("doc/crossings.rst")
MOST_JOBS = 3


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdda: float
    vddd: float
    temp: float
    passives: str = "typical"


CROSSINGS = (
    Crossing("ss_hot", "ss", 1.08, 1.08, 85, "wcs"),
    Crossing("ff_hot_low", "ff", 1.08, 1.08, 85, "bcs"),
    Crossing("ff_cold_high", "ff", 1.32, 1.32, -40, "bcs"),
    Crossing("sf_cold_low", "sf", 1.08, 1.08, -40),
    Crossing("sf_hot_low", "sf", 1.08, 1.08, 85),
    Crossing("fs_cold_low", "fs", 1.08, 1.08, -40),
    Crossing("fs_hot_low", "fs", 1.08, 1.08, 85),
    Crossing("sf_cold_high", "sf", 1.32, 1.32, -40),
    Crossing("sf_hot_high", "sf", 1.32, 1.32, 85),
    Crossing("fs_cold_high", "fs", 1.32, 1.32, -40),
    Crossing("fs_hot_high", "fs", 1.32, 1.32, 85),
    Crossing("ss_bcs", "ss", 1.08, 1.08, -40, "bcs"),
    Crossing("ff_wcs", "ff", 1.32, 1.32, 85, "wcs"),
    Crossing("split_low_vdda", "ss", 1.08, 1.32, -40, "wcs"),
    Crossing("split_high_vdda", "ff", 1.32, 1.08, 85, "bcs"),
)


@dataclasses.dataclass(frozen=True)
class Budget:
    """A figure printed against a design budget of its own, not a row of the specification."""
    name: str
    figure: str
    max: float
    unit: str


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    blocks: tuple
    rows: tuple = ()
    budgets: tuple = ()
    crossings: tuple = tuple(crossing.name for crossing in CROSSINGS)


BENCHES = (
    Bench("driver", ("clock buffer", "latch", "driver", "bias", "core", "lsb cells", "load"),
          rows=("crossing", "lsb_kick"), budgets=(Budget("node_dv_budget", "driver.node_dv_mv", 50, "mV"),)),
    Bench("headroom", ("clock buffer", "latch", "driver", "bias", "core", "lsb cells", "load"), rows=("headroom",)),
    Bench("model", ("bias", "core", "lsb cells", "load"), rows=("die_full_scale", "static_sfdr", "spurs", "static_error")),
    Bench("latch_race", ("clock buffer", "latch", "driver"), rows=("latch_race",)),
    Bench("fullscale", ("logic", "clock buffer", "latch", "driver", "bias", "core", "lsb cells", "load"),
          rows=("full_scale",)),
)


class CrossingError(ValueError):
    pass


@dataclasses.dataclass
class Outcome:
    """One figure of one run. status is met, missed or failed; a failed outcome has no value and says why."""
    crossing: Crossing
    bench: str
    figure: str
    limit: str
    status: str
    value: str = ""
    reason: str = ""
    budget: bool = False


def read_config(path):
    """The configuration with its included files merged in; lists of tables add up."""
    path = Path(path)
    with open(path, "rb") as stream:
        settings = tomllib.load(stream)
    merged = {}
    if "include" in settings:
        merged = read_config(settings.pop("include"))
    for key, value in settings.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def rows_of(settings, bench):
    """The rows of the configuration that the bench's figures are held to, followed by its budgets as rows."""
    found = []
    known = {row["name"]: row for row in settings.get("spec", [])}
    for name in bench.rows:
        if name not in known:
            raise CrossingError(f"the configuration has no row {name!r} for bench {bench.name}")
        row = known[name]
        if row["figure"].partition(".")[0] != bench.name:
            raise CrossingError(f"row {name!r} holds {row['figure']}, which bench {bench.name} does not print")
        found.append({key: row[key] for key in ("name", "about", "figure", "min", "max", "unit") if key in row})
    for budget in bench.budgets:
        found.append({"name": budget.name, "about": "design budget, no row of the specification",
                      "figure": budget.figure, "max": budget.max, "unit": budget.unit})
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(part) for part in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(part)}" for key, part in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def table(name, entries):
    return [f"[{name}]", *(f"{key} = {toml_value(value)}" for key, value in entries.items()), ""]


def array_table(name, entries):
    return [f"[[{name}]]", *(f"{key} = {toml_value(value)}" for key, value in entries.items()), ""]


def corner_entries(crossing):
    entries = {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdda, "temp": crossing.temp}
    if crossing.passives != "typical":
        entries |= dict.fromkeys(("res", "cap", "hbt"), crossing.passives)
    return entries | {"params": {"vddd": crossing.vddd}}


def configuration(settings, benches, crossings):
    """The text of a configuration with the crossings as its corners, the benches, and one row for each figure."""
    lines = ["# generated by python3 -m sherot.crossings", 'name = "crossings"',
             f"kind = {toml_value(settings['kind'])}", f"kit = {toml_value(settings['kit'])}", ""]
    if "models" in settings:
        lines += table("models", settings["models"])
    lines += table("library", settings["library"])
    for cell in settings.get("cell", []):
        lines += array_table("cell", cell)
    if "spice" in settings:
        lines += table("spice", settings["spice"])
    for crossing in crossings:
        lines += array_table("corner", corner_entries(crossing))
    known = {bench["name"]: bench for bench in settings.get("bench", [])}
    for bench in benches:
        if bench.name not in known:
            raise CrossingError(f"the configuration has no bench {bench.name!r}")
        lines += array_table("bench", known[bench.name])
    for bench in benches:
        for row in rows_of(settings, bench):
            lines += array_table("spec", row)
    return "\n".join(lines)


PAIRS = re.compile(r"(\w+)=(\S+?)(?:, |$| and \d+ more$)")


def summary(text, bench, corner):
    """What `signoff sim` printed for the bench at the corner: {figure: printed value}. A line that is not a list of
    figures is the run's fault, and raises CrossingError."""
    found = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    if len(found) != 1:
        raise CrossingError(f"signoff printed {len(found)} result lines for {bench} at {corner}")
    line = found[0].strip()
    pairs, place = {}, 0
    for match in PAIRS.finditer(line):
        if match.start() != place:
            break
        pairs[match[1]] = match[2]
        place = match.end()
    if not pairs or place != len(line):
        raise CrossingError(line)
    return pairs


def verdict(text, row):
    """(met or missed, the printed value) from signoff's own line for the row. The value is read there because the
    bench's result line lists only its first figures. A row that was not measured, or a value that is no number,
    raises CrossingError."""
    found = re.findall(rf"(?m)^row {re.escape(row)}, (met|missed|not measured)(?: on the schematic)?: (.*)$", text)
    if len(found) != 1:
        raise CrossingError(f"signoff printed {len(found)} verdicts for row {row}")
    status, words = found[0]
    if status == "not measured":
        raise CrossingError(words.strip())
    value = words.split()[0]
    try:
        float(value)
    except ValueError:
        raise CrossingError(f"row {row} was printed with {value!r}, which is no number") from None
    return status, value


def fault(text, bench, corner):
    """The bench's result line where it reports a fault rather than figures, else an empty string."""
    try:
        summary(text, bench, corner)
    except CrossingError as error:
        return str(error)
    return ""


def outcomes(text, returncode, crossing, bench, rows):
    """One outcome for each row of a bench from the printed output of one run."""
    found = []
    budgets = {budget.name for budget in bench.budgets}
    for row in rows:
        figure = row["figure"].partition(".")[2]
        outcome = Outcome(crossing, bench.name, figure, limit_text(row), "failed", budget=row["name"] in budgets)
        try:
            outcome.status, outcome.value = verdict(text, row["name"])
        except CrossingError as error:
            outcome.reason = fault(text, bench.name, crossing.name) or str(error)
        found.append(outcome)
    if returncode != 0 and all(outcome.status == "met" for outcome in found):
        for outcome in found:
            outcome.status, outcome.value, outcome.reason = "failed", "", f"signoff sim exited {returncode}"
    return found


def run_all(jobs, workers, log_folder):
    """Run (key, command) pairs, at most workers at once. Returns {key: (output, exit code, CPU seconds)}."""
    waiting, running, done = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < workers:
            key, command = waiting.pop(0)
            log = open(log_folder / f"{key}.log", "w")
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (key, process, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        key, process, log = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        text = (log_folder / f"{key}.log").read_text(errors="replace")
        done[key] = (text, process.returncode, usage.ru_utime + usage.ru_stime)
        print(f"{key}: exit {process.returncode}, {usage.ru_utime + usage.ru_stime:.0f} s of CPU", flush=True)
    return done


def revision():
    """The commit that was run, marked where the tree held uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + " with uncommitted changes" * bool(changed)


def simple_table(header, rows):
    """A reStructuredText simple table; no cell may be empty."""
    for row in rows:
        if len(row) != len(header):
            raise CrossingError(f"a table row has {len(row)} cells, not {len(header)}")
    cells = [[str(cell) or "none" for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule]


def volts(value):
    return f"{value:.2f} V"


def page(results, benches, seconds, run_name):
    """The text of doc/crossings.rst from the outcomes of every run."""
    failures = [outcome for outcome in results if outcome.status == "failed"]
    missed = [outcome for outcome in results if outcome.status == "missed"]
    lines = ["Corner crossings", "================", "",
             "This page is generated by ``make crossings`` (python/sherot/crossings.py) and is not edited by hand.", "",
             "Each block's shortest bench runs once at the crossings of process, supply, temperature and passives",
             "that the specification's ranges allow (1.08 to 1.32 V, -40 to 85 C) beyond the slow, typical and fast",
             "corners of the sign-off. The passives (rppd, MIM capacitors and HBT) are set to the opposite extreme of",
             "the transistors in ss_bcs and ff_wcs, to the transistors' own side elsewhere, and typical for sf and fs.",
             "The sf and fs crossings run at both ends of the supply range. The split supplies run at the process,",
             "temperature and passives of the slow corner with vddd high, and of the fast corner with vddd low.",
             "The latch race bench drives its data to 1.32 V at every crossing, whatever vddd is.", "",
             "The latch race figure, margin_ps, is how much earlier than 0.2 ns after the falling edge at the clk pin",
             "the data may move and still be held, found to 5 ps by a stepped search in one ngspice run. The driver's",
             "node_dv_mv, the excursion of the switch source node, is held to its design budget of 50 mV.", "",
             "Every figure comes from transistors, with the netlist of every analog block extracted from its drawn",
             f"layout (capacitance only), in the run of {run_name},",
             "one ``signoff sim`` process for each bench and crossing. A figure that was not printed, or a run that",
             "failed, is listed as failed with its reason. The CPU time is that of one ``signoff sim`` process,",
             "ngspice included. The model bench runs one die without mismatch, and its sfdr_dbc and",
             "static_error_lsb come from the real-number model on the parameters of that run's blocks.", "",
             "Benches", "-------", ""]
    bench_rows = []
    for bench in benches:
        spent = [seconds[(crossing, bench.name)] for crossing in bench.crossings if (crossing, bench.name) in seconds]
        cpu = f"{min(spent):.0f} to {max(spent):.0f}" if spent else "not run"
        where = "every crossing" if len(bench.crossings) == len(CROSSINGS) else ", ".join(bench.crossings)
        bench_rows.append([bench.name, ", ".join(bench.blocks), where, cpu])
    lines += simple_table(["Bench", "Blocks", "Crossings", "CPU time a run (s)"], bench_rows)
    lines += ["", "Results", "-------", ""]
    if failures or missed:
        lines += [f"{len(missed)} figures missed their limit and {len(failures)} could not be read, of {len(results)}.", ""]
    else:
        lines += [f"Every one of the {len(results)} figures met its limit.", ""]
    result_rows = []
    notes = []
    for outcome in results:
        crossing = outcome.crossing
        status = outcome.status
        if outcome.reason:
            notes.append(outcome.reason)
            status = f"{status} ({len(notes)})"
        limit = outcome.limit + " (budget)" * outcome.budget
        result_rows.append([crossing.name, crossing.process, volts(crossing.vdda), volts(crossing.vddd), f"{crossing.temp:g} C",
                            crossing.passives, outcome.bench, outcome.figure, outcome.value or "none", limit, status])
    lines += simple_table(["Crossing", "Process", "vdda", "vddd", "Temp", "Passives", "Bench", "Figure", "Value", "Limit",
                          "Result"], result_rows)
    if notes:
        lines += ["", "Reasons for the failed figures:", ""]
        lines += [f"{number}. {note}" for number, note in enumerate(notes, 1)]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) > 1 or arguments and not arguments[0].isdigit():
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    workers = int(arguments[0]) if arguments else MOST_JOBS
    if not 1 <= workers <= MOST_JOBS:
        print(f"error: at most {MOST_JOBS} runs at once", file=sys.stderr)
        return 2
    settings = read_config(CONFIG)
    crossings = {crossing.name: crossing for crossing in CROSSINGS}
    shutil.rmtree(FOLDER, ignore_errors=True)
    (FOLDER / "runs").mkdir(parents=True)
    config = FOLDER / "crossings.toml"
    config.write_text(configuration(settings, BENCHES, CROSSINGS))
    run_name = revision()

    jobs = [(f"{bench.name}-{name}", ["signoff", "sim", str(config), bench.name, "--corner", name, "-j", "1",
                                       "--out", str(FOLDER / "runs" / f"{bench.name}-{name}")])
            for bench in BENCHES for name in bench.crossings]
    done = run_all(jobs, workers, FOLDER)

    results, seconds = [], {}
    for bench in BENCHES:
        rows = rows_of(settings, bench)
        for name in bench.crossings:
            text, returncode, spent = done[f"{bench.name}-{name}"]
            seconds[(name, bench.name)] = spent
            results += outcomes(text, returncode, crossings[name], bench, rows)
    order = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    results.sort(key=lambda outcome: order[outcome.crossing.name])
    PAGE.write_text(page(results, BENCHES, seconds, run_name))
    for outcome in results:
        if outcome.status != "met":
            print(f"{outcome.status}: {outcome.crossing.name} {outcome.bench}.{outcome.figure} {outcome.value or ''} "
                  f"({outcome.limit}) {outcome.reason}".rstrip())
    return int(any(outcome.status != "met" for outcome in results))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
