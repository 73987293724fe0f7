# ==============================================================================
# test_model_bench.py -- model bench's noise and readers on known records
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model_bench  # noqa: E402
from model_bench import BenchError, columns, echoed, noise_term, sampled_buffer_noise  # noqa: E402

IDEAL = Path(__file__).parent / "cases" / "model_ideal.txt"


def write_records(folder, density, pole_hz):
    frequency = np.logspace(2, math.log10(2e10), 400)
    np.savetxt(folder / "model_fe_noise.txt", np.column_stack([frequency, density(frequency)]))
    transfer = 1.0 / np.sqrt(1.0 + (frequency / pole_hz) ** 2)
    np.savetxt(folder / "model_fe_to_held.txt", np.column_stack([frequency, transfer]))


# ------------------------------------------------------------------------------
# Buffer noise carried to held
# ------------------------------------------------------------------------------

def test_white_noise_through_one_pole(tmp_path):
    # 5 nV/rtHz through a 700 MHz pole: 5n * sqrt(pi/2 * 700M), about 0.166 mV
    write_records(tmp_path, lambda f: np.full_like(f, 5e-9), 700e6)
    expected = 5e-9 * math.sqrt(math.pi / 2 * 700e6)
    assert sampled_buffer_noise(tmp_path) == pytest.approx(expected, rel=0.02)


def test_pole_halved_takes_noise_down_by_root_two(tmp_path):
    write_records(tmp_path, lambda f: np.full_like(f, 5e-9), 700e6)
    wide = sampled_buffer_noise(tmp_path)
    write_records(tmp_path, lambda f: np.full_like(f, 5e-9), 350e6)
    narrow = sampled_buffer_noise(tmp_path)
    assert wide / narrow == pytest.approx(math.sqrt(2), rel=0.02)


def test_negative_density_is_refused(tmp_path):
    write_records(tmp_path, lambda f: np.full_like(f, -5e-9), 700e6)
    with pytest.raises(BenchError):
        sampled_buffer_noise(tmp_path)


def test_missing_spectrum_is_refused(tmp_path):
    write_records(tmp_path, lambda f: np.full_like(f, 5e-9), 700e6)
    (tmp_path / "model_fe_noise.txt").unlink()
    with pytest.raises(BenchError):
        sampled_buffer_noise(tmp_path)


def test_garbled_record_is_refused(tmp_path):
    (tmp_path / "record.txt").write_text("1.0 2.0\n1.0 nan\n")
    with pytest.raises(BenchError):
        columns(tmp_path / "record.txt", 2)
    (tmp_path / "record.txt").write_text("1.0 two\n")
    with pytest.raises(BenchError):
        columns(tmp_path / "record.txt", 2)


# ------------------------------------------------------------------------------
# Printed values and noise terms
# ------------------------------------------------------------------------------

def test_echoed_value_is_read_once():
    assert echoed("pole_hz = 6.9E+08\n", "pole_hz") == pytest.approx(6.9e8)
    with pytest.raises(BenchError):
        echoed("pole_hz = 6.9E+08\npole_hz = 7E+08\n", "pole_hz")
    with pytest.raises(BenchError):
        echoed("pole_hz = \n", "pole_hz")
    with pytest.raises(BenchError):
        echoed("pole_hz = nan\n", "pole_hz")
    with pytest.raises(BenchError):
        echoed("pole_hz = fast\n", "pole_hz")


@pytest.mark.parametrize("value", [-1e-4, 0.0, math.nan, math.inf])
def test_noise_term_must_be_positive_and_finite(value):
    with pytest.raises(BenchError):
        noise_term("DAC", value)


def test_noise_term_passes_a_positive_figure():
    assert noise_term("DAC", 4e-4) == 4e-4


def test_bench_times_come_from_the_benches():
    assert model_bench.bench_time_ns("t_compare") > 0.0
    assert model_bench.bench_time_ns("t_trigger") > model_bench.bench_time_ns("t_compare")
    assert 0.0 < model_bench.bench_volts("vofs_a") < 5.0


# ------------------------------------------------------------------------------
# Agreement record
# ------------------------------------------------------------------------------

def test_agreement_levels_run_in_order_of_code():
    levels = list(model_bench.AGREEMENT_LEVELS.values())
    assert levels == sorted(levels)
    assert list(model_bench.AGREEMENT_LEVELS) == ["lo", "mid", "hi"]


def test_agreement_mask_marks_the_range_ends():
    ends = [k for k, name in enumerate(model_bench.AGREEMENT_LEVELS) if name in ("lo", "hi")]
    assert model_bench.AGREEMENT_CAL_MASK == sum(1 << k for k in ends)


def test_transistor_deck_visits_the_same_levels():
    deck = (Path(model_bench.ROOT) / "benches/model_channel.sp").read_text()
    for k, level in enumerate(model_bench.AGREEMENT_LEVELS.values()):
        assert f".param probe{k} = {level:.3f}" in deck
    assert f"$ROOT/{model_bench.CONTROLLER}" in deck


def cosim_project(root, monkeypatch):
    """A project at root holding one deck with a co-simulated controller."""
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "cosim.sp").write_text(
        "cosim -- controller path\n"
        '.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/run.vvp"]\n')
    monkeypatch.setattr(model_bench, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_controller_path_survives_lower_case(tmp_path, monkeypatch):
    # ngspice lowers the case of sim_args, so the path must have no capitals
    root = tmp_path / "Project"
    cosim_project(root, monkeypatch)
    folder = root / "build" / "Spec" / "Run"
    text = model_bench.compose("cosim", folder).read_text()
    path = text.split('sim_args=["')[1].split('"]')[0]
    assert path == path.lower()
    assert (folder / path).resolve() == root / "build" / "cosim" / "run.vvp"


def test_controller_path_with_capitals_is_refused(tmp_path, monkeypatch):
    # a run folder beside the project reaches it through its capitalised name
    cosim_project(tmp_path / "Project", monkeypatch)
    with pytest.raises(BenchError):
        model_bench.compose("cosim", tmp_path / "run")


def test_make_all_builds_the_agreement_controller():
    # dry run, every command printed and none executed
    plan = subprocess.run(["make", "-n", "-B", "all"], cwd=model_bench.ROOT, capture_output=True,
                          text=True, check=True).stdout
    builds = [line.split() for line in plan.splitlines()
              if line.startswith("iverilog") and f"{model_bench.CONTROLLER}" in line.split()]
    assert len(builds) == 1
    assert f"-DPOINTS={len(model_bench.AGREEMENT_LEVELS)}" in builds[0]
    assert f"-DCAL_MASK={model_bench.AGREEMENT_CAL_MASK}" in builds[0]


def test_model_dc_record_on_the_ideal_channel(tmp_path):
    binary = model_bench.compile_model(tmp_path)
    points = model_bench.dc_record(binary, IDEAL, tmp_path)
    # ideal transfer, code 512 at midscale and 1024 codes in 0.9 V
    levels = model_bench.AGREEMENT_LEVELS.values()
    expected = [512 + (level - 1.75) * 1024 / 0.9 for level in levels]
    assert [point.code for point in points] == pytest.approx(expected, abs=1.0)
    assert not any(point.clip or point.timeout for point in points)


@pytest.mark.parametrize("lsbs", [8, -8])
def test_memory_moves_codes_away_from_the_raised_trip(tmp_path, lsbs):
    # a trip raised after high decisions can only lower the codes, and the reverse
    binary = model_bench.compile_model(tmp_path)
    ideal = [point.code for point in model_bench.dc_record(binary, IDEAL, tmp_path)]
    parameters = tmp_path / "memory.txt"
    text = IDEAL.read_text()
    assert "trip_memory 0\n" in text
    parameters.write_text(text.replace("trip_memory 0\n", f"trip_memory {lsbs * 0.9 / 1024}\n"))
    carried = [point.code for point in model_bench.dc_record(binary, parameters, tmp_path)]
    moves = [(new - old) * (1 if lsbs < 0 else -1) for new, old in zip(carried, ideal)]
    assert min(moves) >= 0 and max(moves) >= 1


def test_model_dc_record_refuses_a_mask_past_its_levels(tmp_path):
    binary = model_bench.compile_model(tmp_path)
    with pytest.raises(BenchError):
        model_bench.model_record(binary, IDEAL, tmp_path / "dc.txt", [
            "+record=dc", "+points=3", "+n_comp=1", "+rung=0", "+cal_mask=9",
            "+trigger_ns=80", "+level0=1.4", "+level1=1.75", "+level2=2.1"])
