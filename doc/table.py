#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet, from the values.csv files of one sign-off run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
START = "<!-- characteristics: written by doc/table.py -->"
END = "<!-- end of characteristics -->"

# What each bench simulates; the agreement bench's own row compares the model with the transistors
ROW_NETLISTS = {"model_agreement": "model against extracted"}
NETLISTS = {
    "convert": "extracted", "mismatch": "extracted", "startup": "extracted", "supply": "extracted",
    "current": "extracted", "jitter": "extracted", "agreement": "extracted", "core": "extracted",
    "bias": "schematic", "splitpath": "schematic", "window": "schematic",
    "sequencer": "model", "flow": "routed logic",
}


def rows(configs):
    found = []
    for config in configs:
        data = tomllib.loads(config.read_text())
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            found += tomllib.loads((ROOT / include).read_text()).get("spec", [])
        found += data.get("spec", [])
    return found


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "none (printed)"


def shown(row, numbers):
    """The figure that stands nearest its limit, or the range where there is none."""
    if not numbers:
        return "-"
    if "max" in row and "min" not in row:
        return f"{max(numbers):.4g}"
    if "min" in row and "max" not in row:
        return f"{min(numbers):.4g}"
    low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
    return low if low == high else f"{low} to {high}"


def table(configs, value_files):
    values = {}
    for path in value_files:
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                corner = re.split(r"[ ,]", entry["where"])[0]
                values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    lines = ["| Row | Description | Limit | Unit | tt | ss_cold | ff_hot | Netlist |", "|---|---|---|---|---|---|---|---|"]
    missing = []
    for row in rows(configs):
        figures = values.get(row["name"])
        if figures is None:
            missing.append(row["name"])
            continue
        bench = row["figure"].split(".")[0]
        cells = [shown(row, figures.get(corner, [])) for corner in CORNERS]
        netlist = ROW_NETLISTS.get(row["name"], NETLISTS.get(bench, bench))
        lines.append(f"| {row['name']} | {row['about']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the build folder of a sign-off run (holding signoff/*/spec/values.csv)")
    parser.add_argument("run", help="the run's name, printed above the table")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    configs = [ROOT / "signoff" / "tapir.toml", ROOT / "signoff" / "core.toml"]
    value_files = [args.build / "signoff" / name / "spec" / "values.csv" for name in ("tapir", "core")]
    for path in value_files:
        if not path.is_file():
            print(f"table: {path} is missing", file=sys.stderr)
            return 1
    text, missing = table(configs, value_files)
    if missing:
        print(f"table: the run has no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    sheet = args.datasheet.read_text()
    if START not in sheet or END not in sheet:
        print(f"table: {args.datasheet} has no characteristics markers", file=sys.stderr)
        return 1
    head, rest = sheet.split(START, 1)
    tail = rest.split(END, 1)[1]
    block = f"{START}\nFrom {args.run}.\n\n{text}\n{END}"
    args.datasheet.write_text(head + block + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
