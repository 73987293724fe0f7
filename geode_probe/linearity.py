# ==============================================================================
# linearity.py -- DAC DNL and INL, end-point fit
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from geode_probe import RecordError
from geode_probe.records import read_levels

CODES = 1024


def dnl_inl(levels):
    """DNL and INL in LSB against the line through the two end levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise RecordError("a transfer needs at least three levels")
    if not np.all(np.isfinite(levels)):
        bad = np.flatnonzero(~np.isfinite(levels))
        raise RecordError(f"transfer level is not finite at codes {bad.tolist()}")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise RecordError("the transfer does not rise from its first to its last code")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return dnl, inl


def worst(values):
    """Largest magnitude, with its sign kept."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def main(folder):
    for name in ("a", "b"):
        levels = read_levels(Path(folder) / f"dac_{name}.txt", CODES)
        dnl, inl = dnl_inl(levels)
        print(f"dnl_{name}_lsb = {abs(worst(dnl)):.4f}")
        print(f"inl_{name}_lsb = {abs(worst(inl)):.4f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("geode_probe.linearity: SIGNOFF_DIR is not set")
    try:
        main(folder)
    except RecordError as error:
        sys.exit(f"geode_probe.linearity: {error}")
