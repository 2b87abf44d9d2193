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

# The netlist behind each row. "extracted core" is tapir_core as extracted from its layout, with
# tapir_bias, Cr, the pads and the routes outside the core from their schematics.
EXTRACTED = "extracted core"
ROW_NETLISTS = {
    "ratio_error": EXTRACTED, "ratio_sigma": EXTRACTED, "duty_ref": EXTRACTED, "duty_sense": EXTRACTED,
    "startup": EXTRACTED, "supply_ratio": EXTRACTED, "active_current": EXTRACTED,
    "powerdown_current": EXTRACTED,
    "jitter": "schematic cells (trigger, mirrors, bias), period and slopes from the extracted core",
    "model_agreement": "model against the extracted core",
    "function_typical": f"{EXTRACTED} and sequencer RTL", "function": f"{EXTRACTED} and sequencer RTL",
    "bias_startup": EXTRACTED, "sequencer_bench": "model and sequencer RTL", "sequencer_unknowns": "sequencer RTL",
    "flow_setup_slack": "routed sequencer", "flow_hold_slack": "routed sequencer",
    "flow_violations": "routed sequencer",
    "bias_loop_gain": "schematic (tapir_bias)", "bias_startup_current": "schematic (tapir_bias)",
    "bias_wake": "schematic (tapir_bias)",
    "splitpath_gap_min": "schematic (split-path controller)", "splitpath_gap_max": "schematic (split-path controller)",
    "convert_gap": EXTRACTED, "startup_logic_ramp": EXTRACTED, "bias_startup_logic_ramp": EXTRACTED,
    "trigger_window": "schematic (Schmitt trigger)", "trigger_window_supply": "schematic (Schmitt trigger)",
    "trigger_low_headroom": "schematic (Schmitt trigger)", "trigger_high_headroom": "schematic (Schmitt trigger)",
    "offset_vh": "schematic (Schmitt trigger)", "offset_vl": "schematic (Schmitt trigger)",
    "offset_c_pad": "schematic (pad equivalent of kit devices)",
    "offset_td_rise_limit": EXTRACTED, "offset_td_fall_limit": EXTRACTED,
    "pad_capacitance_03": "schematic (pad cell copy and its equivalent)", "pad_capacitance_06": "schematic (pad cell copy and its equivalent)",
    "pad_capacitance_09": "schematic (pad cell copy and its equivalent)", "pad_leakage_03": "schematic (pad cell copy and its equivalent)",
    "pad_leakage_06": "schematic (pad cell copy and its equivalent)", "pad_leakage_09": "schematic (pad cell copy and its equivalent)",
    "drift_ratio": EXTRACTED, "drift_count": EXTRACTED, "drift_step_ratio": EXTRACTED,
    "drift_step_count": EXTRACTED,
    "channel_match": "extracted core alone",
}
# The offset deck's fitted figures (currents, Cp, delays, gaps, steps, dumps) run on the extracted core
OFFSET_FITTED = re.compile(r"offset_(ip|in|cp_up|cp_down|(td_rise|td_fall|gap_high|gap_low|step_high|step_low|"
                           r"dump_high|dump_low)_\d+p)$")


def netlist_of(name):
    if name in ROW_NETLISTS:
        return ROW_NETLISTS[name]
    if OFFSET_FITTED.match(name):
        return EXTRACTED
    raise KeyError(f"no netlist is named for the row {name}")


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
        cells = [shown(row, figures.get(corner, [])) for corner in CORNERS]
        netlist = netlist_of(row["name"])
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
