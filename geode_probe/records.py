# ==============================================================================
# records.py -- readers for bench records
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from geode_probe import RecordError


@dataclass(frozen=True)
class Point:
    index: int
    code: int
    clip: bool
    timeout: bool
    decisions: int
    strobe_ns: float


def _text(path, kind="record"):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such {kind}")
    data = path.read_bytes()
    if b"\0" in data:
        raise RecordError(f"{path}: {kind} is binary (NUL bytes)")
    try:
        return path, data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: {kind} is not UTF-8 text ({error.reason})") from None


def _lines(path):
    path, text = _text(path)
    rows = [line.split() for line in text.splitlines()]
    rows = [row for row in rows if row and not row[0].startswith("#")]
    if not rows:
        raise RecordError(f"{path}: record is empty")
    return path, rows


def read_points(path):
    """Points written by the co-simulation wrapper, in capture order."""
    path, rows = _lines(path)
    points = []
    for number, row in enumerate(rows):
        if len(row) != 6:
            raise RecordError(f"{path}: point {number} has {len(row)} fields, expected 6")
        try:
            point = Point(int(row[0]), int(row[1]), row[2] == "1", row[3] == "1",
                          int(row[4]), float(row[5]))
        except ValueError as error:
            raise RecordError(f"{path}: point {number} cannot be read ({error})") from None
        if row[2] not in ("0", "1") or row[3] not in ("0", "1"):
            raise RecordError(f"{path}: point {number} has a flag other than 0 or 1")
        if not 0 <= point.code <= 1023:
            raise RecordError(f"{path}: point {number} has code {point.code}")
        if point.decisions < 0:
            raise RecordError(f"{path}: point {number} has {point.decisions} decisions")
        if not (np.isfinite(point.strobe_ns) and point.strobe_ns >= 0):
            raise RecordError(f"{path}: point {number} has strobe time {point.strobe_ns} ns")
        if point.index != number:
            raise RecordError(f"{path}: point {number} is numbered {point.index}")
        points.append(point)
    return points


def read_levels(path, count=None):
    """One number a line, or the last column of ngspice's wrdata."""
    path, rows = _lines(path)
    for number, row in enumerate(rows):
        if len(row) != len(rows[0]):
            raise RecordError(f"{path}: level {number} has {len(row)} fields, "
                              f"level 0 has {len(rows[0])}")
    try:
        levels = np.array([float(row[-1]) for row in rows])
    except ValueError as error:
        raise RecordError(f"{path}: level cannot be read ({error})") from None
    if not np.all(np.isfinite(levels)):
        raise RecordError(f"{path}: level is not finite")
    if count is not None and levels.size != count:
        raise RecordError(f"{path}: {levels.size} levels, expected {count}")
    return levels


def read_cpu_seconds(path):
    """Analysis time that ngspice's rusage printed into its log."""
    path, text = _text(path, "log")
    marker = "Total analysis time (seconds) ="
    for line in text.splitlines():
        if line.strip().startswith(marker):
            try:
                seconds = float(line.split("=", 1)[1])
            except ValueError:
                raise RecordError(f"{path}: analysis time cannot be read: {line!r}") from None
            if not (np.isfinite(seconds) and seconds >= 0):
                raise RecordError(f"{path}: analysis time is {seconds} s")
            return seconds
    raise RecordError(f"{path}: no analysis time in the log")
