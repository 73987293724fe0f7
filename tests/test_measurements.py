# ==============================================================================
# test_measurements.py -- measurement code on records with known answers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from geode_probe import RecordError
from geode_probe.calibration import CalibrationError, calibrate, nominal_volts, offset_mv
from geode_probe.channel import dc_codes, dc_error, main, sine_figures
from geode_probe.linearity import dnl_inl, worst
from geode_probe.records import Point, read_cpu_seconds, read_levels, read_points
from geode_probe.sinefit import fit_sine, sfdr_db, sndr_db

CASES = Path(__file__).parent / "cases"


def point(index, code, clip=False, timeout=False, strobe_ns=0.0):
    return Point(index, code, clip, timeout, 10, strobe_ns)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_ideal_transfer_is_linear():
    dnl, inl = dnl_inl(0.5 + 0.00088 * np.arange(1024))
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_wide_and_narrow_codes_keep_their_sign():
    levels = np.arange(1024, dtype=float)
    levels[600:] += 0.5
    dnl, _ = dnl_inl(levels)
    lsb = (levels[-1] - levels[0]) / 1023
    assert dnl[599] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert dnl[599] > 0.49
    levels = np.arange(1024, dtype=float)
    levels[600:] -= 0.5
    dnl, _ = dnl_inl(levels)
    assert dnl[599] < -0.49


def test_bow_gives_known_inl():
    codes = np.arange(1024)
    bow = 2.0 * np.sin(np.pi * codes / 1023)
    _, inl = dnl_inl(codes + bow)
    assert worst(inl) == pytest.approx(2.0, abs=0.01)
    _, inl = dnl_inl(codes - bow)
    assert worst(inl) == pytest.approx(-2.0, abs=0.01)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.7], -0.7), ([-0.7, 0.3], -0.7), ([0.7, -0.3], 0.7), ([-0.3, 0.7], 0.7)])
def test_worst_picks_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


def test_falling_or_short_transfer_is_refused():
    with pytest.raises(RecordError):
        dnl_inl(np.arange(1024)[::-1])
    with pytest.raises(RecordError):
        dnl_inl([1.0, 2.0])


def test_missing_empty_and_garbled_levels_raise(tmp_path):
    with pytest.raises(RecordError):
        read_levels(tmp_path / "dac_a.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(RecordError):
        read_levels(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("0 1.0\n1 1.0O1\n")
    with pytest.raises(RecordError):
        read_levels(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("1.0\n1.1\n")
    with pytest.raises(RecordError):
        read_levels(tmp_path / "short.txt", 1024)


# ------------------------------------------------------------------------------
# Calibration and DC records
# ------------------------------------------------------------------------------

def test_two_point_calibration_recovers_levels():
    calibration = calibrate(point(0, 100), point(1, 900), 1.4, 2.1)
    assert calibration.volts(100) == pytest.approx(1.4)
    assert calibration.volts(900) == pytest.approx(2.1)
    assert calibration.volts(500) == pytest.approx(1.75)
    assert calibration.codes(1.75) == pytest.approx(500)


@pytest.mark.parametrize("low, high", [
    (point(0, 0, clip=True), point(1, 900)),
    (point(0, 100), point(1, 1023, clip=True)),
    (point(0, 100, timeout=True), point(1, 900)),
    (point(0, 100), point(1, 380, timeout=True)),
])
def test_calibration_refuses_clip_and_timeout(low, high):
    with pytest.raises(CalibrationError):
        calibrate(low, high, 1.4, 2.1)


def test_calibration_refuses_reversed_ends():
    with pytest.raises(CalibrationError):
        calibrate(point(0, 900), point(1, 100), 1.4, 2.1)


def test_offset_at_midscale_ignores_span_error():
    # a 12% span error and a +20 mV offset: the midscale reading shows the offset alone
    vofs = 2.15
    applied = 1.75
    lsb = 0.9 / 1024
    code_mid = 512 + round(0.020 / lsb)
    assert offset_mv(code_mid, vofs, applied) == pytest.approx(20.0, abs=lsb * 1e3)
    assert offset_mv(512 - round(0.020 / lsb), vofs, applied) == pytest.approx(-20.0, abs=lsb * 1e3)
    assert nominal_volts(512, vofs) == pytest.approx(1.75)


def test_dc_record_with_known_error():
    points = read_points(CASES / "points_dc_a.txt")
    setup = read_levels(CASES / "levels_dc_a.txt", 6)
    codes = dc_codes(points, setup[:5], setup[5])
    assert (codes["code_lo"], codes["code_mid"], codes["code_hi"]) == (106, 504, 902)
    assert codes["clip_lo"] == 0 and codes["clip_hi"] == 0
    # the quarter levels sit at codes 305 and 703, found one above and two below
    assert dc_error(points, setup[:5]) == pytest.approx(2.0)


def test_dc_record_with_a_clipped_end_fails():
    points = read_points(CASES / "points_clipped.txt")
    setup = read_levels(CASES / "levels_dc_a.txt", 6)
    assert dc_codes(points, setup[:5], setup[5])["clip_lo"] == 1
    with pytest.raises(CalibrationError):
        dc_error(points, setup[:5])


def test_missing_empty_and_garbled_points_raise(tmp_path):
    with pytest.raises(RecordError):
        read_points(tmp_path / "points.txt")
    with pytest.raises(RecordError):
        read_points(CASES / "points_empty.txt")
    with pytest.raises(RecordError):
        read_points(CASES / "points_garbled.txt")


def test_channel_command_fails_without_a_record(tmp_path):
    with pytest.raises(RecordError):
        main(["dc", "--folder", str(tmp_path)])


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

FREQUENCY = 4e6


def sine_record(amplitude, phase, offset, noise_rms=0.0, points=64, seed=7):
    times = np.arange(points) / points / FREQUENCY
    rng = np.random.default_rng(seed)
    samples = amplitude * np.cos(2 * np.pi * FREQUENCY * times + phase) + offset
    return times, samples + noise_rms * rng.standard_normal(points)


def test_fit_recovers_amplitude_phase_and_offset():
    times, samples = sine_record(340.0, 0.7, 512.0)
    fit = fit_sine(times, samples, FREQUENCY * 1.001)
    assert fit.amplitude == pytest.approx(340.0, rel=1e-6)
    assert fit.phase == pytest.approx(0.7, abs=1e-6)
    assert fit.offset == pytest.approx(512.0, abs=1e-6)
    times, samples = sine_record(340.0, -0.7, 512.0)
    assert fit_sine(times, samples, FREQUENCY).phase == pytest.approx(-0.7, abs=1e-6)


def test_sndr_follows_the_added_noise():
    for noise_rms in (1.0, 2.0):
        clean_times, clean = sine_record(340.0, 0.3, 512.0, points=1024)
        times, samples = sine_record(340.0, 0.3, 512.0, noise_rms=noise_rms, points=1024)
        realized = np.sqrt(np.mean((samples - clean) ** 2))
        expected = 20 * np.log10(340.0 / np.sqrt(2) / realized)
        assert sndr_db(fit_sine(times, samples, FREQUENCY)) == pytest.approx(expected, abs=0.1)
    # 1 code rms against 340 codes is near 47.6 dB, 2 codes near 41.6 dB
    assert expected == pytest.approx(41.6, abs=0.5)


def test_sfdr_finds_the_largest_spur():
    times, samples = sine_record(300.0, 0.0, 512.0, points=64)
    third = 0.3 * np.cos(3 * 2 * np.pi * FREQUENCY * times)
    second = 0.03 * np.cos(2 * 2 * np.pi * FREQUENCY * times)
    assert sfdr_db(samples + third + second) == pytest.approx(60.0, abs=0.01)
    assert sfdr_db(samples + 0.1 * third + 10 * second) == pytest.approx(60.0, abs=0.01)


def test_short_or_broken_sine_records_raise():
    with pytest.raises(RecordError):
        fit_sine(np.arange(4.0), np.arange(4.0), FREQUENCY)
    times, samples = sine_record(100.0, 0.0, 512.0)
    samples[3] = np.nan
    with pytest.raises(RecordError):
        fit_sine(times, samples, FREQUENCY)


def test_sine_record_with_a_timeout_is_refused():
    points = [point(k, 512, timeout=(k == 5), strobe_ns=k * 250.0 / 32) for k in range(32)]
    with pytest.raises(RecordError):
        sine_figures(points, FREQUENCY)


def test_sine_record_from_points():
    period_ns = 250.0
    points = []
    for k in range(32):
        strobe = 20.0 + k * 500.0 + k * period_ns / 32
        code = int(np.floor(512 + 340 * np.sin(2 * np.pi * FREQUENCY * strobe * 1e-9)))
        points.append(point(k, code, strobe_ns=strobe))
    figures = sine_figures(points, FREQUENCY)
    assert figures["amplitude_codes"] == pytest.approx(340.0, abs=0.5)
    assert figures["fit_err_codes"] < 1.0
    assert figures["sndr_db"] > 55.0


def test_cpu_seconds_come_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 10\nTotal analysis time (seconds) = 76.3422\n")
    assert read_cpu_seconds(log) == pytest.approx(76.3422)
    log.write_text("No. of Data Rows : 10\n")
    with pytest.raises(RecordError):
        read_cpu_seconds(log)
    log.write_text("Total analysis time (seconds) = fast\n")
    with pytest.raises(RecordError):
        read_cpu_seconds(log)
    with pytest.raises(RecordError):
        read_cpu_seconds(tmp_path / "missing.log")
