# ==============================================================================
# datasheet_tables.py -- datasheet tables from a sign-off run's table
# ==============================================================================

import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.model_bench import (SINE_COMPARISONS, SINE_HZ, SINE_POINTS,  # noqa: E402
                               SINE_RUNG, SINE_TRIGGER_NS)

NOISE_TERMS = {"noise_buffer": "buffer, sampled on held", "noise_ktc": "kT/C",
               "noise_comp": "preamplifier, referred to held", "noise_dac": "DAC at ref",
               "noise_total": "root sum of squares"}
NOISE_ROWS = tuple(NOISE_TERMS)
CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWN = ("geode_buffer", "geode_th", "geode_comp")


class TableError(RuntimeError):
    pass


def load_specs():
    """Rows of every configuration, by configuration and about text."""
    specs = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with open(path, "rb") as file:
            config = tomllib.load(file)
        rows = list(config.get("spec", []))
        if "include" in config:
            with open(ROOT / config["include"], "rb") as file:
                rows.extend(tomllib.load(file).get("spec", []))
        specs[path.stem] = {row["about"]: row for row in rows}
    return specs


def read_markdown(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a row has {len(cells)} cells, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


def source(config, spec):
    """Where a row's figure comes from."""
    if config != "geode":
        return "extracted, block alone"
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "agreement":
        return "model, transistors"
    if bench == "logic":
        return "logic simulation"
    if bench == "flow":
        return "stock flow"
    if bench.startswith("channel"):
        return "transistors, drawn blocks extracted"
    if spec.get("cell") in DRAWN:
        return "extracted"
    return "schematic"


def sine_settings():
    """The model bench's sine record, as the SNDR row is taken."""
    if abs(SINE_TRIGGER_NS * 1e-9 * SINE_HZ - 1.0) > 1e-9:
        raise TableError("the model bench's sine record is not one period")
    return (f"over one period of {SINE_POINTS} points with first_rung {SINE_RUNG} "
            f"and n_comp {SINE_COMPARISONS}")


def row_text(spec, text):
    """A row's about text, with the settings of its record where it needs them."""
    if spec["figure"] != "model.sndr_db":
        return text
    head, mark, tail = text.rpartition(" (")
    if not mark:
        return f"{text}, {sine_settings()}"
    return f"{head}, {sine_settings()}{mark}{tail}"


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def list_table(columns, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [columns] + rows:
        lines.append("   * - " + row[0])
        lines.extend("     - " + cell for cell in row[1:])
    return lines


def electrical(tables, specs, run):
    rows = []
    for config, table in tables.items():
        if config not in specs:
            raise TableError(f"{config} is no configuration in signoff/")
        for entry in table:
            spec = specs[config].get(entry["Row"])
            if spec is None:
                raise TableError(f"row '{entry['Row']}' is not in signoff/{config}.toml")
            if spec["name"] in NOISE_ROWS:
                continue
            worst = f"{entry['Worst']} {entry['Unit']}".strip()
            if spec.get("stretch") and "max" not in spec and "min" not in spec:
                worst = f"{entry['Least']} to {entry['Greatest']} {entry['Unit']}".strip()
            status = re.sub(r" on the \w+", "", entry["Status"])
            rows.append([row_text(spec, entry["Row"]), entry["Limit"] or "printed", worst,
                         entry["Where"], source(config, spec), status])
    lines = paragraph(f"The rows below are those of every configuration in ``signoff/``, as "
                      f"{run} printed them. Each gives its limit, its worst figure and where "
                      "it fell, and whether the figure comes from the model, a schematic, an "
                      "extracted drawing or the whole channel on transistors. This file is "
                      "generated by ``doc/datasheet_tables.py`` from that run's tables.")
    lines += list_table(["Row", "Limit", "Worst", "Where", "From", "Status"], rows,
                        [40, 12, 12, 12, 12, 12])
    return lines


def noise(values, run):
    figures = {}
    for value in values:
        if value["row"] in NOISE_ROWS:
            corner = value["where"].split()[0]
            figures[(value["row"], corner)] = value["value"]
    rows = []
    for name in NOISE_ROWS:
        cells = [figures.get((name, corner)) for corner in CORNERS]
        if None in cells:
            raise TableError(f"{name} is missing at a corner")
        rows.append([NOISE_TERMS[name], *[f"{float(cell):.3f}" for cell in cells]])
    lines = paragraph(f"The terms, in mV rms, come from the model bench of {run}. This file "
                      "is generated by ``doc/datasheet_tables.py`` from that run's table.")
    lines += list_table(["Term", *CORNERS], rows, [30, 15, 15, 15])
    return lines


def main():
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("spec", type=Path, nargs="+",
                        help="a sign-off run's spec folder, build/signoff/NAME/spec")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()

    tables = {folder.resolve().parent.name: read_markdown(folder / "table.md")
              for folder in options.spec}
    if "geode" not in tables:
        raise TableError("no spec folder of the channel's configuration, geode, is given")
    values = read_values(options.spec[list(tables).index("geode")] / "values.csv")
    specs = load_specs()

    # both tables are made before either is written
    output = {"electrical.rst": electrical(tables, specs, options.run),
              "noise.rst": noise(values, options.run)}
    for name, lines in output.items():
        (options.out / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"datasheet_tables.py: {error}")
