# ==============================================================================
# plot_datasheet.py -- datasheet plots of DAC linearity and sine records
# ==============================================================================
"""Draw doc/dac_linearity.png, doc/channel_sine.png and doc/model_spectrum.png.

Run from the project root with any of the three run folders:
    python3 doc/plot_datasheet.py --dac DIR --sine DIR --model DIR
"""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geode_probe import RecordError  # noqa: E402
from geode_probe.linearity import CODES, dnl_inl, worst  # noqa: E402
from geode_probe.records import read_levels, read_points  # noqa: E402
from geode_probe.sinefit import HARMONICS, fit_sine, sfdr_db, sndr_db  # noqa: E402

SINE_HZ = 4e6
PERIOD_NS = 1e9 / SINE_HZ
CHANNEL_RECORD = "points.txt"
MODEL_RECORD = "model_sine_n1.txt"

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
COLOURS = 128
FLOOR_DB = -160.0
PHASE_TOLERANCE = 0.05

RANGES = [
    ("a", "range A", "tab:blue"),
    ("b", "range B", "tab:orange"),
]


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def dac_transfers(folder):
    """DNL and INL of both ranges."""
    return {name: dnl_inl(read_levels(folder / f"dac_{name}.txt", CODES))
            for name, _, _ in RANGES}


def sine_record(path):
    """Strobe times in ns, codes and fit of a sine record without flagged points."""
    points = read_points(path)
    flagged = [point.index for point in points if point.clip or point.timeout]
    if flagged:
        raise RecordError(f"{path}: points {flagged} ended on a timeout or clip flag")
    times = np.array([point.strobe_ns for point in points])
    codes = np.array([point.code for point in points], dtype=float)
    return times, codes, fit_sine(times * 1e-9, codes, SINE_HZ)


def model_record(path):
    """Codes over one period in phase order, with the sine fit and SFDR."""
    times, codes, fit = sine_record(path)
    phases = np.mod(times, PERIOD_NS)
    order = np.argsort(phases)
    ordered = phases[order]
    step = PERIOD_NS / ordered.size
    steps = np.diff(np.append(ordered, ordered[0] + PERIOD_NS))
    if np.max(np.abs(steps - step)) > PHASE_TOLERANCE * step:
        raise RecordError(f"{path}: the {ordered.size} strobe phases are not spaced "
                          f"{step:.6f} ns apart over one {PERIOD_NS:g} ns period")
    return codes[order], fit, sfdr_db(times * 1e-9, codes, SINE_HZ)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure_with_footer(rows, footer, ratios=None):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                dpi=DPI, gridspec_kw={"height_ratios": ratios})
    figure.patch.set_facecolor("white")
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.3")
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(figure)

    # A dense DNL trace leaves an RGBA file near 90 kB, so it is stored with a
    # palette, which keeps every plot near a third of that.
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(path, optimize=True)
    print(f"wrote {path}")


def plot_dac(transfers, footer, path):
    figure, (upper, lower) = figure_with_footer(2, footer)
    for name, label, colour in RANGES:
        dnl, inl = transfers[name]
        codes = np.arange(inl.size)
        upper.plot(codes[1:], dnl, color=colour, linewidth=0.6,
                   label=f"{label}, worst {worst(dnl):+.3f} LSB")
        lower.plot(codes, inl, color=colour, linewidth=0.8,
                   label=f"{label}, worst {worst(inl):+.3f} LSB")

    upper.set_title("DAC linearity, end-point fit", fontsize=10)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, CODES - 1)
    for axis in (upper, lower):
        axis.axhline(0.0, color="0.5", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
        axis.margins(y=0.3)
        axis.legend(fontsize=7, loc="upper center", ncol=2, framealpha=0.9)
    save(figure, path)


def plot_sine(times, codes, fit, footer, path):
    phases = np.mod(times, PERIOD_NS)
    curve = np.linspace(0.0, PERIOD_NS, 501)

    figure, (upper, lower) = figure_with_footer(2, footer, ratios=(3, 1))
    upper.plot(curve, fit.at(curve * 1e-9), color="tab:blue", linewidth=0.8,
               label=f"fit, {fit.amplitude:.1f} codes amplitude")
    upper.plot(phases, codes, "o", color="tab:orange", markersize=4,
               label=f"{codes.size} captured points")
    upper.set_title(f"Channel sine at {SINE_HZ / 1e6:g} MHz, SNDR {sndr_db(fit):.1f} dB",
                    fontsize=10)
    upper.set_ylabel("code")
    upper.legend(fontsize=7, loc="upper right")

    lower.axhline(0.0, color="0.5", linewidth=0.5)
    lower.vlines(phases, 0.0, fit.residual, color="tab:orange", linewidth=0.8)
    lower.plot(phases, fit.residual, "o", color="tab:orange", markersize=3)
    lower.set_ylabel("residual\n(codes)")
    lower.set_xlabel("phase within the sine period (ns)")
    lower.set_xlim(0.0, PERIOD_NS)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, path)


def plot_spectrum(ordered, fit, sfdr, footer, path):
    # one-sided amplitudes, the Nyquist bin of an even record counted once
    amplitudes = np.abs(np.fft.rfft(ordered)) / ordered.size
    amplitudes[1:] *= 2.0
    if ordered.size % 2 == 0:
        amplitudes[-1] /= 2.0
    harmonics = np.arange(1, amplitudes.size)
    levels = 20 * np.log10(np.maximum(amplitudes[1:] / amplitudes[1], 10 ** (FLOOR_DB / 20)))
    bottom = max(FLOOR_DB, 20 * np.floor(levels.min() / 20 - 0.5))
    marked = harmonics[:HARMONICS]

    figure, axis = figure_with_footer(1, footer)
    axis.vlines(harmonics, bottom, levels, color="tab:blue", linewidth=0.5)
    axis.plot(marked, levels[marked - 1], "o", color="tab:orange", markersize=3,
              label=f"harmonics 1 to {HARMONICS}, as fitted for SFDR")
    axis.set_title(f"Model sine, {ordered.size} points, SNDR {sndr_db(fit):.1f} dB, "
                   f"SFDR {sfdr:.1f} dB", fontsize=10)
    axis.set_xlabel("harmonic of the 4 MHz input")
    axis.set_ylabel("level (dB relative to the fundamental)")
    axis.set_xscale("log")
    axis.set_xlim(0.9, harmonics[-1] * 1.1)
    axis.set_xticks([1, 2, 5, 10, 20, 50, 100, 200, 500])
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%d"))
    axis.set_ylim(bottom, 10.0)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("--dac", type=Path, help="dac_linearity run folder")
    parser.add_argument("--sine", type=Path, help="channel_sine run folder")
    parser.add_argument("--model", type=Path, help="model run folder")
    for name in ("dac", "sine", "model"):
        parser.add_argument(f"--{name}-run", metavar="RUN",
                            help=f"run named in the footer, in place of the --{name} folder")
    parser.add_argument("--corner", default="tt, nominal sample",
                        help="corner and sample named in the footers")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    options = parser.parse_args()
    if not (options.dac or options.sine or options.model):
        parser.error("give at least one of --dac, --sine, --model")

    def footer(bench, name):
        run = getattr(options, f"{name}_run") or getattr(options, name)
        return f"{bench}, {options.corner}: {run}"

    # every record is read and fitted before the first plot is written
    try:
        dac = dac_transfers(options.dac) if options.dac else None
        sine = sine_record(options.sine / CHANNEL_RECORD) if options.sine else None
        model = model_record(options.model / MODEL_RECORD) if options.model else None

        options.out.mkdir(parents=True, exist_ok=True)
        if dac is not None:
            plot_dac(dac, footer("dac_linearity", "dac"), options.out / "dac_linearity.png")
        if sine is not None:
            plot_sine(*sine, footer("channel_sine", "sine"), options.out / "channel_sine.png")
        if model is not None:
            plot_spectrum(*model, footer("model", "model"), options.out / "model_spectrum.png")
    except RecordError as error:
        sys.exit(f"plot_datasheet.py: {error}")


if __name__ == "__main__":
    main()
