# ==============================================================================
# calibration.py -- two-point calibration and offset at midscale
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from geode_probe import RecordError

SPAN_V = 0.9
CODES = 1024
CODE_MID = 512
NOMINAL_SHIFT_V = 0.40


class CalibrationError(RecordError):
    """An end point that calibration cannot use."""


@dataclass(frozen=True)
class Calibration:
    code_lo: float
    code_hi: float
    level_lo: float
    level_hi: float

    def volts(self, code):
        scale = (self.level_hi - self.level_lo) / (self.code_hi - self.code_lo)
        return self.level_lo + (code - self.code_lo) * scale

    def codes(self, level):
        scale = (self.code_hi - self.code_lo) / (self.level_hi - self.level_lo)
        return self.code_lo + (level - self.level_lo) * scale


def calibrate(low, high, level_lo, level_hi):
    """Calibration from the points found at the two range ends."""
    for name, point in (("low", low), ("high", high)):
        if point.clip:
            raise CalibrationError(f"{name} end at code {point.code} has its clip flag set")
        if point.timeout:
            raise CalibrationError(f"{name} end at code {point.code} has its timeout flag set")
    if high.code <= low.code:
        raise CalibrationError(f"high end code {high.code} is not above low end code {low.code}")
    if not (np.isfinite(level_lo) and np.isfinite(level_hi) and level_hi > level_lo):
        raise CalibrationError(f"high end level {level_hi} V is not above "
                               f"low end level {level_lo} V")
    return Calibration(low.code, high.code, level_lo, level_hi)


def nominal_volts(code, vofs):
    """Probe level of a code on the nominal transfer, before calibration."""
    return vofs - NOMINAL_SHIFT_V + (code - CODE_MID) * SPAN_V / CODES


def offset_mv(code, vofs, applied):
    return 1e3 * (nominal_volts(code, vofs) - applied)
