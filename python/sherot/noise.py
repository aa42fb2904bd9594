"""Shares of the output noise from the noise bench's integrated contributions.

usage: python3 -m sherot.noise MID FULL
MID and FULL hold ngspice's integrated output noise at mid-scale and at full scale, its noise2 plot printed one
`name = value` line a vector, in V rms: onoise_total, one onoise_total_DEVICE for each device and one
onoise_total_DEVICE_SOURCE for each of its generators. Prints each group's share of the output noise power in
percent, at mid-scale and then with the suffix _full. The bias's group holds the bench reference's resistor.
"""

import math
import sys
from pathlib import Path

from .record import RecordError

# the instance that holds a device, first after its device letter
GROUPS = {"xload": "load", "xcore": "core", "xlsb": "lsb", "xbias": "bias", "rref": "bias",
          "xnext_p": "next", "xnext_n": "next"}
TOTAL = "onoise_total"
PREFIX = "onoise_total_"
# the devices must give the total within this share of its power
CLOSURE = 0.01


def read_contributions(path):
    """The integrated output noise of each device, {device: V rms}, and the total. A generator's own line is
    left out where its device has one, and generator names may hold spaces."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(TOTAL):
            continue
        name, equals, text = line.rpartition(" = ")
        try:
            value = float(text) if equals else math.nan
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise RecordError(f"{path}:{number}: not a name and a finite, non-negative noise in {line.strip()!r}")
        rows.append((name.strip(), value))
    names = {name for name, _ in rows}
    if TOTAL not in names:
        raise RecordError(f"{path}: no {TOTAL}")
    total = next(value for name, value in rows if name == TOTAL)
    devices = {}
    for name, value in rows:
        if name == TOTAL or any(name[:at] in names for at, letter in enumerate(name) if letter == "_" and at > len(PREFIX)):
            continue
        device = name[len(PREFIX):]
        if device in devices:
            raise RecordError(f"{path}: device {device} is given twice")
        devices[device] = value
    if not devices:
        raise RecordError(f"{path}: no device contributions")
    return devices, total


def group_of(device):
    """The group of a device path such as n.xload.x1.nr1 or rref."""
    parts = device.split(".")
    instance = parts[1] if len(parts) > 1 else parts[0]
    if instance not in GROUPS:
        raise RecordError(f"device {device} lies in no known group")
    return GROUPS[instance]


def shares(devices, total):
    """Each group's share of the output noise power, {group: percent}, in the order of GROUPS."""
    if not total > 0:
        raise RecordError("the total output noise is zero")
    power = dict.fromkeys(GROUPS.values(), 0.0)
    for device, value in devices.items():
        power[group_of(device)] += value ** 2
    summed = sum(power.values())
    if abs(summed / total ** 2 - 1) > CLOSURE:
        raise RecordError(f"the devices sum to {summed / total ** 2:.4f} of the total noise power")
    if not power["load"] > 0:
        raise RecordError("the loads make no noise")
    return {group: 100 * part / total ** 2 for group, part in power.items()}


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    lines = []
    try:
        for path, suffix in zip(arguments, ("", "_full")):
            parts = shares(*read_contributions(path))
            lines += [f"{group}_share_pct{suffix} = {share:.2f}" for group, share in parts.items()]
    except RecordError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
