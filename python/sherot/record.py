"""Sample records written by the benches."""

import math
from pathlib import Path


class RecordError(ValueError):
    pass


def read_columns(path, rows, columns=2):
    """The rows of a whitespace-separated numeric file, which must hold exactly `rows` lines of `columns` numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    table = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise RecordError(f"{path}:{number}: expected {columns} numbers, found {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        table.append(values)
    if len(table) != rows:
        raise RecordError(f"{path}: {len(table)} rows, expected {rows}")
    return table


def read_wave(path):
    """Time and value columns of a wrdata record, with rising time points."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise RecordError(f"{path}:{number}: expected two numbers, found {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)) or (times and time < times[-1]):
            raise RecordError(f"{path}:{number}: not a finite, rising time point in {line.strip()!r}")
        times.append(time)
        values.append(value)
    return times, values


def read_waves(path, count):
    """Time and `count` value columns of a wrdata record of `count` vectors, which repeats the time before each
    value; the times must agree and rise."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * count or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: expected {2 * count} finite numbers, found {line.strip()!r}")
        time = values[0]
        if any(values[2 * k] != time for k in range(count)) or (times and time <= times[-1]):
            raise RecordError(f"{path}:{number}: the times disagree or do not rise in {line.strip()!r}")
        times.append(time)
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    return times, columns
