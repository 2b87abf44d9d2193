#!/usr/bin/env python3
"""The datasheet's tables from one sign-off run: the electrical characteristics from its values.csv
files, and the model's agreement, the transistors' linearity, the sequencer's counts, the jitter
breakdown and the sequencer's flow from its benches' own output."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapir.linearity import transistor_linearity  # noqa: E402
from tapir.post import read_values  # noqa: E402
from tapir.waveform import WaveformError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(Exception):
    pass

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


def figures_of(path):
    """The name = number lines of a bench's log."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{path}: cannot read '{line}'") from None
    return found


def needed(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{where} gives no {', '.join(missing)}")
    return [found[name] for name in names]


def agreement_table(spec):
    lines = ["| Corner | Cs | model f_ref/f_sense | transistors f_ref/f_sense | difference (limit 0.3%) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        for load in ("12p", "14p"):
            log = spec / "agreement" / f"{corner}_cs_{load}" / "command.log"
            model, transistors, difference = needed(figures_of(log), ("model_ratio", "extracted_ratio",
                                                                      "ratio_difference_pct"), log)
            lines.append(f"| {corner} | {load[:-1]} pF | {model:.6g} | {transistors:.6g} | {difference:.3f}% |")
    return "\n".join(lines)


def linearity_table(spec):
    lines = ["| Corner | ratio error at 12 / 13 / 14 pF | departure at 13 pF |", "|---|---|---|"]
    for corner in CORNERS:
        try:
            deviation, errors, netlist = transistor_linearity(spec, corner)
        except ValueError as error:
            raise TableError(str(error)) from None
        if netlist != "extracted core":
            raise TableError(f"the {corner} convert runs ran on the {netlist}")
        listed = " / ".join(f"{error:+.4f}" for error in errors)
        lines.append(f"| {corner} | {listed}% | {deviation:+.4f}% |")
    return "\n".join(lines)


def sequencer_table(spec):
    log = spec / "sequencer" / "tt" / "tapir_sequencer_model_tb.log"
    if not log.is_file():
        raise TableError(f"{log} is missing")
    lines = ["| Case | Count | Expected | Result |", "|---|---|---|---|"]
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(.+): (count_ref|count_sense) (\d+), expected ([\d.]+)", line.strip())
        if match:
            lines.append(f"| {match[1]} | {match[2]} | {float(match[4]):.2f} | {match[3]} |")
    summary = re.search(r"^sequencer bench: (\d+) checks, (\d+) failed$", log.read_text(), re.MULTILINE)
    if len(lines) < 3 or not summary:
        raise TableError(f"{log} holds no counts or no summary")
    return "\n".join(lines) + f"\n\n{summary[1]} checks, {summary[2]} failed."


def jitter_table(spec):
    names = ("crossing_noise_high_uv", "crossing_noise_low_uv", "threshold_rising_ns", "threshold_falling_ns",
             "ramps_ns", "period_rms_ns", "period_rms_pct")
    lines = ["| Corner | trigger noise at VH / VL | threshold term, rising / falling periods | timing current | "
             "period jitter |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        log = spec / "jitter" / corner / "post.log"
        high, low, rising, falling, ramps, total_ns, total_pct = needed(figures_of(log), names, log)
        lines.append(f"| {corner} | {high:.0f} / {low:.0f} uV | {rising:.2f} / {falling:.2f} ns | {ramps:.2f} ns | "
                     f"{total_ns:.2f} ns ({total_pct:.3f}%) |")
    return "\n".join(lines)


def flow_table(spec):
    path = spec / "flow" / "tt" / "figures.txt"
    names = ("cells", "cell_area_um2", "die_width_um", "setup_slack_slow_ns", "setup_slack_fast_ns",
             "hold_slack_slow_ns", "hold_slack_fast_ns", "route_violations", "flow_cpu_s")
    cells, area, die, setup_slow, setup_fast, hold_slow, hold_fast, violations, cpu = needed(figures_of(path), names, path)
    return "\n".join(["| Figure | Slow corner | Fast corner |", "|---|---|---|",
                      f"| setup slack | {setup_slow:.2f} ns | {setup_fast:.2f} ns |",
                      f"| hold slack | {hold_slow:.3f} ns | {hold_fast:.3f} ns |", "",
                      f"{cells:.0f} cells ({area:.0f} um2) on a {die:.0f} x {die:.0f} um die, {violations:.0f} routing "
                      f"violations, {cpu:.0f} CPU seconds for the flow."])


def replace_block(sheet, name, text, run):
    start, end = f"<!-- {name}: written by doc/table.py -->", f"<!-- end of {name} -->"
    if start not in sheet or end not in sheet:
        raise TableError(f"the datasheet has no {name} markers")
    head, rest = sheet.split(start, 1)
    return head + f"{start}\nFrom {run}.\n\n{text}\n{end}" + rest.split(end, 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the build folder of a sign-off run (holding signoff/*/spec/values.csv)")
    parser.add_argument("run", help="the run's name, printed above each table")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    configs = [ROOT / "signoff" / "tapir.toml", ROOT / "signoff" / "core.toml"]
    value_files = [args.build / "signoff" / name / "spec" / "values.csv" for name in ("tapir", "core")]
    spec = args.build / "signoff" / "tapir" / "spec"
    try:
        for path in value_files:
            if not path.is_file():
                raise TableError(f"{path} is missing")
        text, missing = table(configs, value_files)
        if missing:
            raise TableError(f"the run has no figure for {', '.join(missing)}")
        blocks = {"characteristics": text, "agreement": agreement_table(spec), "linearity": linearity_table(spec),
                  "sequencer": sequencer_table(spec), "jitter": jitter_table(spec), "flow": flow_table(spec)}
        sheet = args.datasheet.read_text()
        for name, block in blocks.items():
            sheet = replace_block(sheet, name, block, args.run)
    except (TableError, WaveformError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(sheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
