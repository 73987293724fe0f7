# ==============================================================================
# channel.py -- figures of the whole-channel benches
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from geode_probe import RecordError
from geode_probe.calibration import calibrate, offset_mv
from geode_probe.records import read_cpu_seconds, read_levels, read_points
from geode_probe.sinefit import fit_sine, sfdr_db, sndr_db

# A DC record visits its levels in order of code: low end, 1/4, 1/2, 3/4 and
# high end of the range, so no point moves across the whole range.
DC_POINTS = 5
LOW_END = 0
MIDSCALE = 2
HIGH_END = 4
INNER = (1, 2, 3)


def dc_codes(points, levels, vofs):
    """Codes, flags and offset before calibration of a DC record."""
    if len(points) != DC_POINTS or len(levels) != DC_POINTS:
        raise RecordError(f"a DC record holds {DC_POINTS} points, got {len(points)} "
                          f"points and {len(levels)} levels")
    return {
        "code_lo": points[LOW_END].code,
        "code_hi": points[HIGH_END].code,
        "code_mid": points[MIDSCALE].code,
        "clip_lo": int(points[LOW_END].clip),
        "clip_hi": int(points[HIGH_END].clip),
        "timeouts": sum(point.timeout for point in points),
        "offset_mv": offset_mv(points[MIDSCALE].code, vofs, levels[MIDSCALE]),
    }


def dc_error(points, levels):
    """Largest distance in codes of the inner levels after calibration."""
    calibration = calibrate(points[LOW_END], points[HIGH_END],
                            levels[LOW_END], levels[HIGH_END])
    errors = [points[index].code - calibration.codes(levels[index]) for index in INNER]
    return max(abs(error) for error in errors)


def sine_figures(points, frequency):
    """Fit of an equivalent-time sine record, in codes."""
    if any(point.timeout or point.clip for point in points):
        bad = [point.index for point in points if point.timeout or point.clip]
        raise RecordError(f"points {bad} ended on a timeout or clip flag")
    times = np.array([point.strobe_ns for point in points]) * 1e-9
    codes = np.array([point.code for point in points], dtype=float)
    fit = fit_sine(times, codes, frequency)
    return {
        "sndr_db": sndr_db(fit),
        "sfdr_db": sfdr_db(times, codes, frequency),
        "fit_err_codes": float(np.max(np.abs(fit.residual))),
        "amplitude_codes": fit.amplitude,
        "points": len(points),
        "decisions": sum(point.decisions for point in points),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="geode_probe.channel")
    parser.add_argument("record", choices=["dc", "sine"])
    parser.add_argument("--frequency", type=float, default=4e6)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("no run folder: SIGNOFF_DIR is not set and --folder is not given")
    folder = Path(options.folder)

    points = read_points(folder / "points.txt")
    if options.record == "dc":
        setup = read_levels(folder / "levels.txt", DC_POINTS + 1)
        levels, vofs = setup[:DC_POINTS], setup[DC_POINTS]
        report(dc_codes(points, levels, vofs))
        report({"err_codes": dc_error(points, levels)})
    else:
        report(sine_figures(points, options.frequency))

    # one comparison a trigger, since the transistor benches run N_comp = 1
    triggers = sum(point.decisions for point in points)
    if triggers == 0:
        raise RecordError("record holds no decisions")
    report({"cpu_s_per_trigger": read_cpu_seconds(folder / "run.log") / triggers})


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()

if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"geode_probe.channel: {error}")
