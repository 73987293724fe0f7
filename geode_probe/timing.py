# ==============================================================================
# timing.py -- bench parameters read from the benches' common lines
# ==============================================================================

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

BENCH_COMMON = Path(__file__).resolve().parent.parent / "benches" / "bench_common.sp"

# Scales that a time in the benches may carry, each with or without a
# trailing s. ngspice reads m as milli and meg as mega, so neither is taken.
SCALES = {"": Decimal(1), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12")}
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
ASSIGNMENTS = re.compile(r"(?:\s*\w+\s*=\s*(?:\{[^}]*\}|[^\s{}=]+))+\s*")
NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


class ParameterError(ValueError):
    """A bench parameter is missing, defined twice or cannot be read."""


def parameter_text(name, path=BENCH_COMMON):
    """The value written after NAME = on the .param lines of a deck."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot be read ({error})") from None

    values = []
    for number, line in enumerate(text.splitlines(), 1):
        head = re.match(r"\s*\.param\s", line, re.IGNORECASE)
        if not head or not re.search(rf"(?<![\w.]){re.escape(name)}\s*=", line, re.IGNORECASE):
            continue
        body = re.sub(r"\s[$;].*", "", line[head.end():])
        if not ASSIGNMENTS.fullmatch(body):
            raise ParameterError(f"{path}: line {number} cannot be read: {line.strip()}")
        values.extend(value for key, value in ASSIGNMENT.findall(body)
                      if key.lower() == name.lower())
    if not values:
        raise ParameterError(f"{path} gives no {name}")
    if len(values) > 1:
        raise ParameterError(f"{path} gives {name} {len(values)} times")
    return values[0]


def spice_value(text):
    """A number with a scale of u, n or p, or none, in seconds for a time."""
    match = NUMBER.fullmatch(text)
    suffix = match.group(2).lower() if match else ""
    if suffix.endswith("s"):
        suffix = suffix[:-1]
    if not match or suffix not in SCALES:
        raise ParameterError(f"{text!r} is not a number with a scale of u, n or p")
    try:
        value = Decimal(match.group(1)) * SCALES[suffix]
    except InvalidOperation:
        raise ParameterError(f"{text!r} cannot be read") from None
    if not value.is_finite():
        raise ParameterError(f"{text!r} is not finite")
    return value


def time_ns(name, path=BENCH_COMMON):
    """A time parameter in ns, exact as written."""
    text = parameter_text(name, path)
    try:
        value = spice_value(text) * Decimal("1e9")
    except ParameterError as error:
        raise ParameterError(f"{Path(path)}: {name} = {error}") from None
    if value <= 0:
        raise ParameterError(f"{Path(path)}: {name} = {text} is not a positive time")
    return value


def format_ns(value):
    return format(value.normalize(), "f")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m geode_probe.timing",
                                     description="Print a bench time parameter in ns.")
    parser.add_argument("name", help="parameter, for example t_compare")
    parser.add_argument("--deck", default=str(BENCH_COMMON), help="deck holding the .param line")
    options = parser.parse_args(arguments)
    try:
        print(format_ns(time_ns(options.name, options.deck)))
    except ParameterError as error:
        sys.exit(f"timing: {error}")


if __name__ == "__main__":
    main()
