"""The logic through the kit's stock OpenROAD flow, judged at the slow and fast standard-cell corners.

usage: python3 -m sherot.flow
Runs the flow of flow/config.mk in build/flow, then prints drc_violations, setup_slack_ns, hold_slack_ns,
earliest_output_ns (each the worst of both corners, with each corner's own figure beside it) and power_uw.
"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import record, units

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sherot_logic"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
TIMING = ["setup_slack_ns", "hold_slack_ns", "earliest_output_ns"]
EARLIEST_NS = 0.5
CODE_BITS = 9


def route_violations(path):
    """Violations left by the detailed router, from the route step's JSON log."""
    path = Path(path)
    if not path.is_file():
        raise record.RecordError(f"{path}: no such log")
    try:
        count = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except json.JSONDecodeError as error:
        raise record.RecordError(f"{path}: not JSON ({error})") from None
    except KeyError:
        raise record.RecordError(f"{path}: no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise record.RecordError(f"{path}: detailedroute__route__drc_errors is {count!r}, not a count")
    return count


def read_figures(text, names):
    """The 'name = number' lines of a log, each of `names` exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in names:
            continue
        if words[0] in found:
            raise record.RecordError(f"{words[0]} printed twice")
        try:
            found[words[0]] = float(words[2])
        except ValueError:
            raise record.RecordError(f"not a number in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise record.RecordError(f"no {', '.join(missing)} in the log")
    return found


def total_power_uw(text):
    """The total of OpenSTA's report_power, in uW."""
    if "(Watts)" not in text:
        raise record.RecordError("report_power gives no unit of Watts")
    totals = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise record.RecordError(f"{len(totals)} Total lines in report_power, expected 1")
    words = totals[0]
    try:
        if len(words) != 6 or not words[5].endswith("%"):
            raise ValueError
        return float(words[4]) * 1e6
    except ValueError:
        raise record.RecordError(f"unparsed Total line {' '.join(words)!r}") from None


def code_activity(codes, bits=CODE_BITS):
    """Each code bit's transitions per sample and its duty, over the record repeated end to end."""
    if not codes:
        raise ValueError("no codes")
    activity = []
    for bit in range(bits):
        levels = [code >> bit & 1 for code in codes]
        toggles = sum(level != previous for level, previous in zip(levels, levels[-1:] + levels[:-1]))
        activity.append((toggles / len(codes), sum(levels) / len(codes)))
    return activity


def activity_tcl(codes):
    # One sample a clock period, so a bit's transitions per sample are its activity against clk. The tone of
    # 193 cycles in 4096 samples repeats exactly, so the wrap from the last sample to the first counts too.
    # dem_en, dem_acc and rst_n stay high, so the power is that of the accumulated mode, and clk takes its own
    # activity from the SDC.
    lines = [f"set_power_activity -input_ports {{code[{bit}]}} -activity {toggles:.6f} -duty {duty:.6f} -clock clk"
             for bit, (toggles, duty) in enumerate(code_activity(codes))]
    lines.append("set_power_activity -input_ports {dem_en dem_acc rst_n} -activity 0 -duty 1")
    return "\n".join(lines) + "\n"


def worst_of(corners):
    """The least of each timing figure over the corners, followed by each corner's own."""
    figures = {name: min(values[name] for values in corners.values()) for name in TIMING}
    for corner, values in corners.items():
        figures.update({name.replace("_ns", f"_{corner}_ns"): values[name] for name in TIMING})
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["earliest_output_ns"] < EARLIEST_NS:
        print(f"error: an output moves {figures['earliest_output_ns']:.3f} ns after the falling edge of clk, "
              f"under {EARLIEST_NS} ns", file=sys.stderr)
        return 1
    return 0


def run(command, log, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise record.RecordError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def openroad(script, log, **variables):
    return run(["openroad", "-no_init", "-exit", str(CONFIG / script)], log, env={**os.environ, **variables})


def judge(work, platform):
    results = work / "results" / PLATFORM / DESIGN / "base"
    design = {name: str(results / f"6_final.{name.lower()}") for name in ["ODB", "SDC", "SPEF"]}
    for path in design.values():
        if not Path(path).is_file():
            raise record.RecordError(f"{path}: not written by the flow")
    figures = {"drc_violations": route_violations(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")}

    corners = {}
    for corner, liberty in CORNERS.items():
        log = openroad("timing.tcl", work / f"timing_{corner}.log", LIBERTY=str(platform / "lib" / liberty), **design)
        corners[corner] = read_figures(log, TIMING)
    figures.update(worst_of(corners))

    activity = work / "activity.tcl"
    activity.write_text(activity_tcl(units.tone_codes(amplitude=255.5)))
    log = openroad("power.tcl", work / "power.log", LIBERTY=str(platform / "lib" / TYPICAL), ACTIVITY=str(activity),
                   **design)
    figures["power_uw"] = total_power_uw(log)
    return figures


def main(arguments):
    if arguments:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    if "FLOW_HOME" not in os.environ:
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    home = Path(os.environ["FLOW_HOME"])

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    try:
        run(["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=2"],
            WORK / "make.log")
        figures = judge(WORK, home / "platforms" / PLATFORM)
    except record.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
