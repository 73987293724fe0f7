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
from geode_probe.timing import ParameterError, format_ns, time_ns
from geode_probe.timing import main as timing_main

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


def test_non_finite_level_inside_a_transfer_is_refused():
    for bad in (np.nan, np.inf):
        levels = np.arange(1024, dtype=float)
        levels[500] = bad
        with pytest.raises(RecordError):
            dnl_inl(levels)


def test_negative_levels_are_read_and_fitted(tmp_path):
    (tmp_path / "dac_b.txt").write_text("".join(f"{code} {-0.1 + 0.0007 * code:.6e}\n"
                                                for code in range(1024)))
    levels = read_levels(tmp_path / "dac_b.txt", 1024)
    assert levels[0] == pytest.approx(-0.1)
    dnl, inl = dnl_inl(levels)
    assert np.max(np.abs(dnl)) < 1e-6 and np.max(np.abs(inl)) < 1e-6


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
    (tmp_path / "nan.txt").write_text("0 1.0\n1 nan\n2 1.2\n")
    with pytest.raises(RecordError):
        read_levels(tmp_path / "nan.txt")


def test_levels_with_uneven_lines_are_refused():
    with pytest.raises(RecordError, match="level 2 has 3 fields"):
        read_levels(CASES / "levels_ragged.txt")


@pytest.mark.parametrize("text", [
    "1.4\n1.75\n2.1\n",
    " 1.4000000000e+00  1.4000000000e+00 \n 1.7500000000e+00  1.7500000000e+00 \n"
    " 2.1000000000e+00  2.1000000000e+00 \n",
    "0\t1.4\n1\t1.75\n2\t2.1\n"])
def test_levels_of_one_or_two_columns_are_read(tmp_path, text):
    (tmp_path / "levels.txt").write_text(text)
    assert read_levels(tmp_path / "levels.txt", 3) == pytest.approx([1.4, 1.75, 2.1])


@pytest.mark.parametrize("name", ["levels_dc_a.txt", "levels_dc_b.txt"])
def test_level_cases_are_read(name):
    assert read_levels(CASES / name, 6).size == 6


@pytest.mark.parametrize("reader, text", [
    (read_levels, "0 1.0\n1 1.1\n"),
    (read_points, "0 106 0 0 11 470.0\n"),
    (read_cpu_seconds, "Total analysis time (seconds) = 76.3\n")])
@pytest.mark.parametrize("tail", [b"#\x00\x01\n", b"# \xff\xfe\n"])
def test_binary_files_are_refused(tmp_path, reader, text, tail):
    path = tmp_path / "record.txt"
    path.write_text(text)
    reader(path)
    path.write_bytes(text.encode() + tail)
    with pytest.raises(RecordError):
        reader(path)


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


@pytest.mark.parametrize("level_lo, level_hi", [(1.4, 1.4), (-0.1, -0.1), (1.4, np.nan)])
def test_calibration_refuses_equal_or_non_finite_levels(level_lo, level_hi):
    with pytest.raises(CalibrationError):
        calibrate(point(0, 100), point(1, 900), level_lo, level_hi)


def test_calibration_in_range_b_is_signed():
    calibration = calibrate(point(0, 106), point(1, 902), -0.1, 0.6)
    assert calibration.volts(106) == pytest.approx(-0.1)
    assert calibration.codes(-0.1) == pytest.approx(106)
    assert calibration.codes(0.25) == pytest.approx(504)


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


def test_dc_record_in_range_b_keeps_its_signs():
    points = read_points(CASES / "points_dc_b.txt")
    setup = read_levels(CASES / "levels_dc_b.txt", 6)
    assert setup[0] == pytest.approx(-0.1)
    codes = dc_codes(points, setup[:5], setup[5])
    # midscale found 8 codes low: -8 * 0.9 V / 1024
    assert codes["offset_mv"] == pytest.approx(-7.03125, abs=1e-6)
    # two below at the first quarter, one above at the third: the reverse of range A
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


def write_point_rows(path, rows):
    path.write_text("# point code clip timeout decisions strobe_ns\n" + "".join(
        f"{index} {row}\n" for index, row in enumerate(rows)))


@pytest.mark.parametrize("row", [
    "106 2 0 11 470.0", "106 0 01 11 470.0", "106 0 x 11 470.0", "106 0 0 -1 470.0",
    "-1 0 0 11 470.0", "1024 0 0 11 470.0", "106 0 0 11 nan", "106 0 0 11 inf",
    "106 0 0 11 -470.0", "106 0 0 11.5 470.0"])
def test_point_fields_out_of_range_are_refused(tmp_path, row):
    write_point_rows(tmp_path / "points.txt", ["902 0 0 17 1270.0", row])
    with pytest.raises(RecordError):
        read_points(tmp_path / "points.txt")


def test_point_fields_in_range_are_read(tmp_path):
    write_point_rows(tmp_path / "points.txt", ["0 1 0 0 0.0", "1023 0 1 64 1270.5"])
    first, second = read_points(tmp_path / "points.txt")
    assert (first.code, first.clip, first.timeout, first.decisions) == (0, True, False, 0)
    assert (second.code, second.clip, second.timeout) == (1023, False, True)
    assert second.strobe_ns == 1270.5


def test_channel_command_fails_without_a_record(tmp_path):
    with pytest.raises(RecordError):
        main(["dc", "--folder", str(tmp_path)])


def dc_folder(folder, decisions=None):
    points = (CASES / "points_dc_a.txt").read_text()
    if decisions is not None:
        rows = [line.split() for line in points.splitlines()[1:]]
        write_point_rows(folder / "points.txt",
                         [" ".join(row[1:4] + [str(decisions)] + row[5:]) for row in rows])
    else:
        (folder / "points.txt").write_text(points)
    (folder / "levels.txt").write_text((CASES / "levels_dc_a.txt").read_text())
    (folder / "run.log").write_text("Total analysis time (seconds) = 86.0\n")


def test_channel_command_prints_the_dc_figures(tmp_path, capsys):
    dc_folder(tmp_path)
    main(["dc", "--folder", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code_lo"] == "106" and printed["code_hi"] == "902"
    assert float(printed["err_codes"]) == pytest.approx(2.0)
    # 11 + 17 + 20 + 19 + 19 decisions
    assert float(printed["cpu_s_per_trigger"]) == pytest.approx(1.0)


def test_channel_command_refuses_a_record_without_decisions(tmp_path):
    dc_folder(tmp_path, decisions=0)
    with pytest.raises(RecordError):
        main(["dc", "--folder", str(tmp_path)])


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

FREQUENCY = 4e6
PERIOD = 1 / FREQUENCY


def sine_record(amplitude, phase, offset, noise_rms=0.0, points=64, seed=7):
    times = np.arange(points) / points / FREQUENCY
    rng = np.random.default_rng(seed)
    samples = amplitude * np.cos(2 * np.pi * FREQUENCY * times + phase) + offset
    return times, samples + noise_rms * rng.standard_normal(points)


def harmonic(order, amplitude, times):
    return amplitude * np.cos(order * 2 * np.pi * FREQUENCY * times + 0.4 * order)


def test_fit_recovers_amplitude_phase_and_offset():
    times, samples = sine_record(340.0, 0.7, 512.0)
    fit = fit_sine(times, samples, FREQUENCY)
    assert fit.amplitude == pytest.approx(340.0, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(512.0, abs=1e-9)
    assert np.max(np.abs(fit.at(times) - samples)) < 1e-9
    times, samples = sine_record(340.0, -0.7, -12.0)
    fit = fit_sine(times, samples, FREQUENCY)
    assert (fit.phase, fit.offset) == pytest.approx((-0.7, -12.0), abs=1e-9)


def test_fit_on_unequal_times_over_many_periods():
    rng = np.random.default_rng(3)
    times = np.sort(rng.uniform(0, 40 * PERIOD, 16))
    samples = 250.0 * np.cos(2 * np.pi * FREQUENCY * times - 2.0) + 480.0
    fit = fit_sine(times, samples, FREQUENCY)
    assert (fit.amplitude, fit.phase, fit.offset) == pytest.approx((250.0, -2.0, 480.0), abs=1e-6)


def test_fit_keeps_the_bench_frequency():
    # a free frequency would move to 4.004 MHz and leave no residual
    times = np.arange(64) * (PERIOD + PERIOD / 64)
    samples = 300.0 * np.cos(2 * np.pi * 1.001 * FREQUENCY * times) + 512.0
    fit = fit_sine(times, samples, FREQUENCY)
    assert fit.frequency == FREQUENCY
    assert np.max(np.abs(fit.residual)) > 10.0


def test_sndr_of_eight_points_divides_by_the_freedom_left():
    # on eight equally spaced phases the second harmonic is orthogonal to the
    # fit, so it stays whole in the residual: 0.3^2 * 8 / 2 = 0.36 over 8 - 3
    times, samples = sine_record(300.0, 0.3, 512.0, points=8)
    samples = samples + harmonic(2, 0.3, times)
    fit = fit_sine(times, samples, FREQUENCY)
    assert fit.amplitude == pytest.approx(300.0, rel=1e-9)
    expected = 10 * np.log10(300.0 ** 2 / 2 / (0.36 / 5))
    assert sndr_db(fit) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(57.96, abs=0.01)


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
    third = harmonic(3, 0.3, times)
    second = harmonic(2, 0.03, times)
    assert sfdr_db(times, samples + third + second, FREQUENCY) == pytest.approx(60.0, abs=0.01)
    swapped = samples + 0.1 * third + 10 * second
    assert sfdr_db(times, swapped, FREQUENCY) == pytest.approx(60.0, abs=0.01)
    assert sfdr_db(times, samples + 100 * second, FREQUENCY) == pytest.approx(40.0, abs=0.01)
    assert sfdr_db(times, samples + 2e4 * second, FREQUENCY) == pytest.approx(-6.02, abs=0.01)


def test_sfdr_on_unequal_times():
    rng = np.random.default_rng(5)
    times = rng.uniform(0, 50 * PERIOD, 24)
    samples = 300.0 * np.cos(2 * np.pi * FREQUENCY * times) + 512.0
    assert sfdr_db(times, samples + harmonic(4, 0.3, times) + harmonic(5, 0.03, times),
                   FREQUENCY) == pytest.approx(60.0, abs=0.01)
    assert sfdr_db(times, samples + harmonic(4, 0.03, times) + harmonic(5, 0.3, times),
                   FREQUENCY) == pytest.approx(60.0, abs=0.01)


def test_sfdr_of_eight_points_fits_up_to_the_third_harmonic():
    times, samples = sine_record(300.0, 0.0, 512.0, points=8)
    samples = samples + harmonic(3, 0.3, times)
    assert sfdr_db(times, samples, FREQUENCY, harmonics=3) == pytest.approx(60.0, abs=0.01)
    with pytest.raises(RecordError):
        sfdr_db(times, samples, FREQUENCY, harmonics=4)


def test_sfdr_refuses_phases_that_alias():
    # sixteen points over sixteen periods but on four phases only
    times = np.arange(16) * (PERIOD + PERIOD / 4)
    samples = 300.0 * np.cos(2 * np.pi * FREQUENCY * times) + 512.0
    with pytest.raises(RecordError):
        sfdr_db(times, samples, FREQUENCY)
    # the same phases, apart by rounding to the picosecond
    with pytest.raises(RecordError):
        sfdr_db(times + np.arange(16) % 2 * 1e-12, samples, FREQUENCY)


def test_constant_record_holds_no_sine():
    times, _ = sine_record(300.0, 0.0, 512.0)
    for level in (512.0, 0.0, -3.0):
        with pytest.raises(RecordError):
            fit_sine(times, np.full(times.size, level), FREQUENCY)
        with pytest.raises(RecordError):
            sfdr_db(times, np.full(times.size, level), FREQUENCY)


def test_short_or_broken_sine_records_raise():
    times, samples = sine_record(100.0, 0.0, 512.0, points=8)
    with pytest.raises(RecordError):
        fit_sine(times[:3], samples[:3], FREQUENCY)
    with pytest.raises(RecordError):
        fit_sine(np.arange(8) * PERIOD, samples, FREQUENCY)
    with pytest.raises(RecordError):
        fit_sine(times, samples[:7], FREQUENCY)
    samples[3] = np.nan
    with pytest.raises(RecordError):
        fit_sine(times, samples, FREQUENCY)
    times[3] = np.inf
    with pytest.raises(RecordError):
        fit_sine(times, np.ones(8), FREQUENCY)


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
    assert figures["sfdr_db"] > 55.0


def test_sine_figures_use_the_strobe_times():
    # a second harmonic at -40 dBc on equally spaced phases visited out of order
    order = [(5 * k) % 16 for k in range(16)]
    points = []
    for k, step in enumerate(order):
        strobe = 20.0 + k * 1000.0 + step * 250.0 / 16
        phase = 2 * np.pi * FREQUENCY * strobe * 1e-9
        code = int(np.round(512 + 300 * np.cos(phase) + 3 * np.cos(2 * phase)))
        points.append(point(k, code, strobe_ns=strobe))
    figures = sine_figures(points, FREQUENCY)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1.0)
    assert figures["sndr_db"] < 42.0


def test_cpu_seconds_come_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 10\nTotal analysis time (seconds) = 76.3422\n")
    assert read_cpu_seconds(log) == pytest.approx(76.3422)
    log.write_text("No. of Data Rows : 10\n")
    with pytest.raises(RecordError):
        read_cpu_seconds(log)
    for value in ("fast", "nan", "inf", "-1.5"):
        log.write_text(f"Total analysis time (seconds) = {value}\n")
        with pytest.raises(RecordError):
            read_cpu_seconds(log)
    with pytest.raises(RecordError):
        read_cpu_seconds(tmp_path / "missing.log")


# ------------------------------------------------------------------------------
# Bench times
# ------------------------------------------------------------------------------

def common_lines(tmp_path, compare, trigger="80n"):
    deck = tmp_path / "bench_common.sp"
    deck.write_text(f"* bench times\n.param vofs_a = 2.184\n.param    t_compare    = {compare}\n"
                    f".param    t_trigger    = {trigger}\n.csparam compare_time = {{t_compare}}\n")
    return deck


@pytest.mark.parametrize("written, expected", [
    ("25n", "25"), ("22.5n", "22.5"), ("22.5ns", "22.5"), ("2500p", "2.5"),
    ("22500ps", "22.5"), ("0.025u", "25"), ("2.5e-8", "25"), ("25N", "25")])
def test_times_are_read_with_their_scale(tmp_path, written, expected):
    assert format_ns(time_ns("t_compare", common_lines(tmp_path, written))) == expected


def test_time_without_a_scale_is_seconds(tmp_path):
    # 25 with no scale is 25 s, never 25 ns
    assert time_ns("t_compare", common_lines(tmp_path, "25")) == 25e9


@pytest.mark.parametrize("written", ["25x", "2 5n", "25m", "25meg", "{t_trigger - 55n}", "n25",
                                     "25n5", "-25n", "0n", ""])
def test_garbled_or_negative_times_are_refused(tmp_path, written):
    with pytest.raises(ParameterError):
        time_ns("t_compare", common_lines(tmp_path, written))


def test_missing_or_repeated_time_is_refused(tmp_path):
    deck = common_lines(tmp_path, "25n")
    with pytest.raises(ParameterError, match="gives no t_settle"):
        time_ns("t_settle", deck)
    deck.write_text(deck.read_text() + ".param t_compare = 20n\n")
    with pytest.raises(ParameterError, match="2 times"):
        time_ns("t_compare", deck)
    with pytest.raises(ParameterError):
        time_ns("t_compare", tmp_path / "missing.sp")


def test_timing_command_prints_ns_or_fails(tmp_path, capsys):
    timing_main(["t_trigger", "--deck", str(common_lines(tmp_path, "22.5n"))])
    assert capsys.readouterr().out == "80\n"
    with pytest.raises(SystemExit) as stop:
        timing_main(["t_compare", "--deck", str(common_lines(tmp_path, "25 n"))])
    assert stop.value.code != 0


def test_project_times_are_read():
    assert time_ns("t_trigger") > time_ns("t_compare") > 0
