# ==============================================================================
# model_bench.py -- model and agreement benches at one corner
# ==============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from geode_probe import RecordError  # noqa: E402
from geode_probe.channel import sine_figures  # noqa: E402
from geode_probe.records import read_cpu_seconds, read_points  # noqa: E402
from geode_probe.timing import ParameterError, parameter_text, spice_value, time_ns  # noqa: E402

BOLTZMANN = 1.380649e-23
CELLS = ("geode_bias", "geode_buffer", "geode_th", "geode_comp", "geode_dac")

# range A levels in order of code, and the bench sine
LEVEL_LO = 1.40
LEVEL_MID = 1.75
LEVEL_HI = 2.10
AGREEMENT_LEVELS = {"lo": LEVEL_LO, "mid": LEVEL_MID, "hi": LEVEL_HI}
AGREEMENT_CAL_MASK = 5
SINE_HZ = 4e6
SINE_AMPLITUDE = 0.3
SINE_POINTS = 1024
SINE_TRIGGER_NS = 250.0
SINE_RUNG = 1
SINE_COMPARISONS = 1
AVERAGING_MODES = (3, 9)
SEED = 1

# comparator memory, the earlier comparison 16 codes to one side (first_rung
# 1's first step), each trip bracketed to 10 uV
MEMORY_LEAD = 16 * 0.9 / 1024
MEMORY_WINDOW = 0.64e-3
MEMORY_RESOLUTION = 10e-6
MEMORY_MOVES = 4
MEMORY_ROUNDS = 6
MEMORY_MEASURES = ("ref_first", "dout_first", "held_trial", "ref_trial", "dout_trial")
MEMORY_Q_TIMES_NS = tuple(0.3 + 0.1 * k for k in range(20))

# co-simulated controller of the agreement's transistor record, from make all
CONTROLLER = Path("build/cosim/channel_agree.vvp")


class BenchError(RuntimeError):
    pass


def bench_time_ns(name):
    return float(time_ns(name))


def bench_volts(name):
    return float(spice_value(parameter_text(name)))


def corner_volts(name):
    """A supply of the corner, as signoff sets it for a command bench."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return float(text)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def expand(path, root):
    """Lines of a deck with the project's includes written in place."""
    include = re.compile(r"^\.include\s+\$ROOT/(\S+)")
    lines = []
    for line in path.read_text().splitlines():
        match = include.match(line)
        if not match:
            lines.append(line.replace("$ROOT", root))
            continue
        target = ROOT / match.group(1)
        if target.parent.name == "circuits" and target.stem in CELLS:
            continue
        lines.extend(expand(target, root))
    return lines


def compose(name, folder):
    """Deck with the corner's header and the cells' netlist in place of its own."""
    # ngspice lowers the case of a d_cosim model's sim_args, so the project is
    # named relative to the run folder, which lies below it.
    root = os.path.relpath(ROOT, folder)
    if root != root.lower():
        raise BenchError(f"{folder}: the project's path from here, {root}, has capitals")
    source = expand(ROOT / "benches" / f"{name}.sp", root)
    lines = [source[0], f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines.extend(source[1:])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def start(name, folder, composed=False):
    deck = folder / f"{name}.sp" if composed else compose(name, folder)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, folder / f"{name}.log"


def finish(name, process, log):
    code = process.wait()
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*(Error|error)\s*:", line) or "aborted" in line]
    if code != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {code}, {errors[:3]} (see {log})")
    return text


def run(name, folder, composed=False):
    process, log = start(name, folder, composed)
    return finish(name, process, log)


def echoed(text, name):
    """Value of a 'name = number' line of a deck's log."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: expected one printed value, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name}: unreadable value {values[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite ({values[0]})")
    return value


def columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] < count or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected {count} finite columns, got {table.shape}")
    return table


def noise_term(name, value):
    if not math.isfinite(value) or value <= 0.0:
        raise BenchError(f"{name} noise is {value}, not a positive finite figure")
    return value


# ------------------------------------------------------------------------------
# Parameters of the corner
# ------------------------------------------------------------------------------

def sampled_buffer_noise(folder):
    """Buffer noise at fe, switch open, carried to held by the tracking transfer."""
    spectrum = columns(folder / "model_fe_noise.txt", 2)
    transfer = columns(folder / "model_fe_to_held.txt", 2)
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    if np.any(density < 0.0):
        raise BenchError("buffer noise density is negative")
    weight = np.interp(np.log10(frequency), np.log10(transfer[:, 0]), transfer[:, 1])
    return math.sqrt(np.trapezoid((density * weight) ** 2, frequency))


class MemorySearch:
    """Trip in ref of a trial comparison after a real earlier one.

    The latch's output difference, read before it regenerates, aims each
    pair of trials at the trip, one on either side, so that one round
    usually closes the bracket."""

    def __init__(self, folder, fe_level, lead, vccd):
        self.folder = folder
        self.lead = lead
        self.vccd = vccd
        self.count = 0
        base = compose("model_memory", folder).read_text()
        if "\n.end\n" not in base:
            raise BenchError("model_memory.sp has no .end line")
        probes = "".join(
            f".meas tran q{k} find par('v(xcomp.out_held)-v(xcomp.out_ref)') "
            f"at={{clk_second + {time}n}}\n" for k, time in enumerate(MEMORY_Q_TIMES_NS))
        self.base = base.replace("\n.end\n", "\n" + probes
                                 + f".param held_level = {fe_level:.9f}\n"
                                 + f".param lead = {lead:.9f}\n")

    def trial(self, reference, check=True):
        tag = "high" if self.lead < 0.0 else "low"
        self.count += 1
        deck = self.folder / f"model_memory_{tag}_{self.count}.sp"
        deck.write_text(self.base + f".param ref_level = {reference:.9f}\n.end\n")
        text = run(deck.stem, self.folder, composed=True)
        names = MEMORY_MEASURES + tuple(f"q{k}" for k in range(len(MEMORY_Q_TIMES_NS)))
        values = {name: echoed(text, name) for name in names}
        earlier = values["dout_first"] > 0.5 * self.vccd
        if check and earlier != (self.lead < 0.0):
            raise BenchError(f"{deck.name}: the earlier comparison at ref "
                             f"{values['ref_first']:.6f} did not decide {tag}")
        if check and abs(values["dout_trial"] - 0.5 * self.vccd) < 0.3 * self.vccd:
            raise BenchError(f"{deck.name}: the trial's decision is unresolved at the read")
        values["set"] = reference
        values["high"] = values["dout_trial"] > 0.5 * self.vccd
        values["q"] = [values[f"q{k}"] for k in range(len(MEMORY_Q_TIMES_NS))]
        return values

    def trip(self, aim):
        """Trip offset, held less ref as read at clk, from the two closest trials.

        Held moves by about 0.1 mV from run to run at -40 C with the time
        steps taken, and the comparator follows the held of its own run, so
        each trial's offset is taken from its own held."""
        below, above = self.trial(aim - MEMORY_WINDOW), self.trial(aim + MEMORY_WINDOW)
        moves = 0
        while below["high"] == above["high"]:
            moves += 1
            if moves > MEMORY_MOVES:
                raise BenchError(f"no trip within {MEMORY_MOVES} windows of {aim:.6f} V")
            if below["high"]:
                below, above = above, self.trial(above["set"] + 2 * MEMORY_WINDOW)
            else:
                below, above = self.trial(below["set"] - 2 * MEMORY_WINDOW), below
        # a high decision lies below the trip in ref
        if not below["high"]:
            raise BenchError("the trial decided low below its trip and high above it")
        for _ in range(MEMORY_ROUNDS):
            if above["set"] - below["set"] <= MEMORY_RESOLUTION:
                break
            estimate = self.aim(below, above)
            half = 0.5 * MEMORY_RESOLUTION
            estimate = min(max(estimate, below["set"] + half), above["set"] - half)
            for reference in (estimate - half, estimate + half):
                if below["set"] < reference < above["set"]:
                    result = self.trial(reference)
                    if result["high"]:
                        below = result
                    else:
                        above = result
        else:
            raise BenchError(f"the trip was not bracketed to {MEMORY_RESOLUTION * 1e6:g} uV "
                             f"in {MEMORY_ROUNDS} rounds")
        return 0.5 * (below["held_trial"] - below["ref_trial"]
                      + above["held_trial"] - above["ref_trial"])

    @staticmethod
    def aim(below, above):
        """Zero of the output difference, on a line through the two trials, at the
        latest read at which neither has regenerated past 1 V."""
        for k in reversed(range(len(MEMORY_Q_TIMES_NS))):
            low, high = below["q"][k], above["q"][k]
            if abs(low) < 1.0 and abs(high) < 1.0 and low > high:
                return below["set"] + low * (above["set"] - below["set"]) / (low - high)
        return 0.5 * (below["set"] + above["set"])


def comparator_memory(folder, fe_level, trip_at, vccd):
    """Trip offset after a high decision less that after a low one.

    trip_at gives the static trip in ref for a held level, and one first
    trial reads held for both searches to start from."""
    searches = [MemorySearch(folder, fe_level, lead, vccd)
                for lead in (-MEMORY_LEAD, MEMORY_LEAD)]
    aim = trip_at(searches[1].trial(fe_level, check=False)["held_trial"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        offset_high, offset_low = pool.map(lambda search: search.trip(aim), searches)
    return offset_high - offset_low, sum(search.count for search in searches)


def characterise(folder):
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    vofs = bench_volts("vofs_a")

    frontend = run("model_frontend", folder)
    transfer = columns(folder / "model_fe_dc.txt", 2)
    probe, fe = transfer[:, 0], transfer[:, 1]
    inside = (probe > LEVEL_LO - 0.005) & (probe < LEVEL_HI + 0.005)
    cubic, quadratic, gain, shift = np.polyfit(probe[inside] - LEVEL_MID, fe[inside], 3)

    held_levels = np.array([float(value) for value in
                            re.findall(r"^held_level = (\S+)\s*$", frontend, re.MULTILINE)])
    levels = np.linspace(LEVEL_LO, LEVEL_HI, 5)
    if len(held_levels) != 5 or not np.all(np.isfinite(held_levels)):
        raise BenchError(f"model_frontend printed {len(held_levels)} held levels, expected 5")
    fe_at = np.interp(levels, probe, fe)
    pedestal_curve, pedestal_slope, pedestal_v = np.polyfit(levels - LEVEL_MID,
                                                            held_levels - fe_at, 2)

    trip = np.array([[float(value) for value in pair] for pair in
                     re.findall(r"^trip_point (\S+) (\S+)\s*$", run("comp_offset", folder),
                                re.MULTILINE)])
    if trip.shape != (10, 2) or not np.all(np.isfinite(trip)):
        raise BenchError(f"comp_offset printed {len(trip)} trip points, expected 10")
    references, offsets = trip[:5, 0], trip[:5, 1]
    trip_curve, trip_slope, trip_v = np.polyfit(references - vofs, offsets, 2)

    # searches at fe of the range's centre, aimed by the static trip curve
    def trip_at(held):
        return held - np.polyval([trip_curve, trip_slope, trip_v], held - vofs)

    memory, memory_trials = comparator_memory(folder, shift, trip_at, corner_volts("VCCD"))

    run("model_dac", folder)
    dac = columns(folder / "model_dac.txt", 2)[:, 1]
    if len(dac) != 1024:
        raise BenchError(f"model_dac.txt holds {len(dac)} levels, expected 1024")

    noise = run("model_noise", folder)
    hold_capacitance = echoed(frontend, "hold_capacitance")
    if hold_capacitance <= 0.0:
        raise BenchError(f"hold capacitance is {hold_capacitance}")

    return {
        "centre": LEVEL_MID,
        "buffer_shift": shift,
        "buffer_gain": gain,
        "buffer_quadratic": quadratic,
        "buffer_cubic": cubic,
        "pole_hz": echoed(frontend, "pole_hz"),
        "pedestal_v": pedestal_v,
        "pedestal_slope": pedestal_slope,
        "pedestal_curve": pedestal_curve,
        "vofs": vofs,
        "trip_v": trip_v,
        "trip_slope": trip_slope,
        "trip_curve": trip_curve,
        "trip_memory": memory,
        "noise_buffer": noise_term("buffer", sampled_buffer_noise(folder)),
        "noise_ktc": noise_term("kT/C", math.sqrt(BOLTZMANN * temperature / hold_capacitance)),
        "noise_comp": noise_term("preamplifier", echoed(noise, "comp_noise")),
        "noise_dac": noise_term("DAC", echoed(noise, "dac_noise")),
        "seed": SEED,
    }, dac, {"hold_capacitance_ff": 1e15 * hold_capacitance,
              "noise_buffer_open_mv": 1e3 * echoed(frontend, "buffer_noise"),
              "trip_memory_mv": 1e3 * memory,
              "memory_trials": memory_trials}


def write_parameters(path, parameters, dac):
    with open(path, "w") as file:
        for name, value in parameters.items():
            file.write(f"{name} {value:.9g}\n")
        for code, level in enumerate(dac):
            file.write(f"dac_{code} {level:.9g}\n")


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def compile_model(folder):
    binary = folder / "geode_model_record.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "geode_model_record",
                    "-o", str(binary), str(ROOT / "rtl/geode_search.sv"),
                    str(ROOT / "model/geode_channel_model.sv"),
                    str(ROOT / "model/geode_model_record.sv")], check=True)
    return binary


def model_record(binary, parameters, out, arguments):
    command = ["vvp", "-n", str(binary), f"+model={parameters}", f"+out={out}",
               f"+compare_ns={bench_time_ns('t_compare'):.12g}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"model record {out.name} failed: {result.stdout[-400:]}"
                         f"{result.stderr[-400:]}")
    return read_points(out)


def sine_record(binary, parameters, folder, comparisons):
    step = SINE_TRIGGER_NS / SINE_POINTS
    return model_record(binary, parameters, folder / f"model_sine_n{comparisons}.txt", [
        "+record=sine", f"+points={SINE_POINTS}", f"+n_comp={comparisons}",
        f"+rung={SINE_RUNG}", f"+trigger_ns={SINE_TRIGGER_NS:g}", f"+centre={LEVEL_MID}",
        f"+amplitude={SINE_AMPLITUDE}", f"+frequency={SINE_HZ:g}",
        f"+phase_step_ns={step:.9f}"])


def dc_record(binary, parameters, folder):
    levels = [f"+level{k}={level}" for k, level in enumerate(AGREEMENT_LEVELS.values())]
    return model_record(binary, parameters, folder / "model_dc.txt", [
        "+record=dc", f"+points={len(levels)}", "+n_comp=1", "+rung=0",
        f"+cal_mask={AGREEMENT_CAL_MASK}", f"+trigger_ns={bench_time_ns('t_trigger'):.12g}",
        *levels])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def report(name, value):
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def report_cpu():
    """CPU of every simulation this bench ran and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("bench_cpu_s", usage.ru_utime + usage.ru_stime)


def model_parameters(run_folder):
    parameters, dac, extras = characterise(run_folder / "characterisation")
    parameter_file = run_folder / "model_parameters.txt"
    write_parameters(parameter_file, parameters, dac)
    return parameters, parameter_file, extras


def model_bench(run_folder):
    parameters, parameter_file, extras = model_parameters(run_folder)
    binary = compile_model(run_folder)
    sine = sine_record(binary, parameter_file, run_folder, SINE_COMPARISONS)
    timeouts = sum(point.timeout for point in sine)
    comparisons = sum(point.decisions for point in sine) / len(sine)
    figures = sine_figures(sine, SINE_HZ)
    averaged = {n: sine_figures(sine_record(binary, parameter_file, run_folder, n), SINE_HZ)
                for n in AVERAGING_MODES}

    noise = [parameters[name] for name in ("noise_buffer", "noise_ktc", "noise_comp",
                                          "noise_dac")]
    report("sndr_db", figures["sndr_db"])
    report("sfdr_db", figures["sfdr_db"])
    report("comparisons_per_point", comparisons)
    report("timeouts", timeouts)
    report("noise_buffer_mv", 1e3 * parameters["noise_buffer"])
    report("noise_ktc_mv", 1e3 * parameters["noise_ktc"])
    report("noise_comp_mv", 1e3 * parameters["noise_comp"])
    report("noise_dac_mv", 1e3 * parameters["noise_dac"])
    report("noise_total_mv", 1e3 * math.sqrt(sum(term * term for term in noise)))
    for name, value in extras.items():
        report(name, value)
    report("pole_mhz", 1e-6 * parameters["pole_hz"])
    report("buffer_gain", parameters["buffer_gain"])
    report("buffer_cubic", parameters["buffer_cubic"])
    for n, averaged_figures in averaged.items():
        report(f"sndr_n{n}_db", averaged_figures["sndr_db"])
        report(f"sfdr_n{n}_db", averaged_figures["sfdr_db"])


def require_controller():
    """The co-simulated controller, built by make all and current with its sources."""
    # A deck once ran on a controller that only an earlier build had left, so
    # the file is checked against its sources before the record starts.
    if not (ROOT / CONTROLLER).is_file():
        raise BenchError(f"{CONTROLLER} is missing, run make all")
    query = subprocess.run(["make", "-q", str(CONTROLLER)], cwd=ROOT, capture_output=True,
                           text=True)
    if query.returncode != 0:
        detail = query.stderr.strip()[-300:]
        raise BenchError(f"{CONTROLLER} is older than its sources, run make all"
                         + (f" ({detail})" if detail else ""))


def agreement_bench(run_folder):
    require_controller()
    transistors = run_folder / "transistors"

    # the transistor record runs beside the characterisation decks
    channel, channel_log = start("model_channel", transistors)
    try:
        _, parameter_file, _ = model_parameters(run_folder)
        binary = compile_model(run_folder)
        model_dc = dc_record(binary, parameter_file, run_folder)
    except BaseException:
        channel.kill()
        channel.wait()
        raise
    finish("model_channel", channel, channel_log)

    transistor_dc = read_points(transistors / "points.txt")
    for name, record in (("model", model_dc), ("transistor", transistor_dc)):
        if len(record) != len(AGREEMENT_LEVELS):
            raise BenchError(f"{name} record holds {len(record)} points, "
                             f"expected {len(AGREEMENT_LEVELS)}")
    if any(point.timeout for point in transistor_dc + model_dc):
        raise BenchError("a calibration or midscale point ended on its timeout")

    for name, model_point, transistor_point in zip(AGREEMENT_LEVELS, model_dc, transistor_dc):
        report(f"model_code_{name}", model_point.code)
        report(f"transistor_code_{name}", transistor_point.code)
    report("agree_codes", max(abs(m.code - t.code) for m, t in zip(model_dc, transistor_dc)))
    report("transistor_cpu_s", read_cpu_seconds(channel_log))


BENCHES = {"model": model_bench, "agreement": agreement_bench}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="model/model_bench.py")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    BENCHES[options.bench](Path(os.environ["SIGNOFF_DIR"]))
    report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RecordError, ParameterError, subprocess.CalledProcessError,
            KeyError) as error:
        sys.exit(f"model_bench: {error}")
