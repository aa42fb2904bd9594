"""The agreement bench: the convert run on transistors against the model on the same codes.

usage: python3 -m sherot.agreement MODEL
Run by signoff at the typical corner, from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. MODEL is the model's sample bench built by `make model`. The model takes its parameters from
the model bench's block run of the same die, in the folder blocks/. Prints rms_error_lsb and worst_error_lsb
over the 128 settled samples, in the die's own differential LSB.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model_bench, record, stimulus

ROOT = Path(__file__).resolve().parents[2]
CONVERT = ROOT / "bench" / "convert.sp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUPPLY_PARAMETERS = re.compile(r"^\.param(\s+(vdd|vddd)=\S+)+\s*$", re.IGNORECASE)


def inline(path, root=ROOT):
    """The lines of a deck with its includes written out in place, $ROOT set to the project, and the supply
    parameters left to the corner's header."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(Path(path).parent / match[1], root)
        elif SUPPLY_PARAMETERS.match(line):
            continue
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def convert_deck(header, netlist):
    body = inline(CONVERT)[1:]
    return "\n".join(["sherot agreement: the convert run on the corner's netlist",
                      f".include {header}", f".include {netlist}"] + body) + "\n"


def errors(transistor, model, lsb):
    """Each settled sample's error of the model against the transistors, in LSB."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise ValueError(f"{transistor.size} samples on transistors against {model.size} from the model")
    if not lsb > 0:
        raise ValueError(f"the LSB reads {lsb:.3g} V, not positive")
    return (model - transistor) / lsb


def main(arguments):
    program, header, netlist, folder = model_bench.setting(arguments, __doc__.strip().split("\n")[2])
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    codes = stimulus.coded_sine()
    try:
        _, by_name = model_bench.run_blocks(header, netlist, blocks)
        _, settled = model_bench.run_model(program, blocks, "convert", codes, 1)
        (folder / "convert.sp").write_text(convert_deck(header, netlist))
        model_bench.simulate(folder, "convert")
        transistor = [value for _, value in record.read_columns(folder / "samples.txt", len(codes))]
        lsb = model_bench.differential_lsb(by_name)
        error = errors(transistor, settled, lsb)
    except (record.RecordError, ValueError, RuntimeError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"rms_error_lsb = {math.sqrt(np.mean(error ** 2)):.4f}")
    print(f"worst_error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
