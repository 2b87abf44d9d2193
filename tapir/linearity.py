"""Linearity of the ratio f_ref/f_sense over the sensor range, against the end-point line.

By default the real-number model is swept over the range. With --transistors SPEC the figure is
taken from the convert runs that a sign-off run left in SPEC (build/signoff/tapir/spec).
"""

import argparse
import csv
import sys
import tempfile
from pathlib import Path

import numpy as np

from tapir.model import ROOT, ModelError, compile_periods, run_periods
from tapir.post import read_values
from tapir.waveform import WaveformError

CORNERS = ("tt", "ss_cold", "ff_hot")
CONVERT_LOADS = ("12p", "13p", "14p")


def endpoint_deviation(capacitance, ratio):
    """Largest deviation of ratio from the line through its end points, in % of the ratio there.

    Returns the signed deviation and its index. The points must be in increasing capacitance.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if capacitance.ndim != 1 or capacitance.shape != ratio.shape or len(capacitance) < 3:
        raise ValueError("the sweep needs three points at least, each with a ratio")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(ratio))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(np.diff(capacitance) <= 0):
        raise ValueError("the capacitances are not in increasing order")
    if np.any(ratio <= 0):
        raise ValueError("a ratio is not positive")

    slope = (ratio[-1] - ratio[0]) / (capacitance[-1] - capacitance[0])
    line = ratio[0] + slope * (capacitance - capacitance[0])
    deviation = (ratio - line) / ratio * 100.0
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), index


def sweep(image, params, capacitances):
    return [run_periods(image, params, c)["ratio"] for c in capacitances]


def values_rows(spec):
    """(row, where) -> (value, netlist) from a sign-off run's values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise ValueError(f"{path} has no row, where, value and netlist columns")
    return {(row["row"], row["where"]): (float(row["value"]), row["netlist"]) for row in rows}


EXTRACTED_HEADER = "* tapir_core, extracted by Magic"


def core_netlist(run):
    """'extracted core' where the run's cells hold tapir_core as extracted, 'schematic core' otherwise."""
    path = run / "cells.spice"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if not any(line.lower().startswith(".subckt tapir_core ") for line in lines):
        raise ValueError(f"{path} holds no tapir_core")
    return "extracted core" if EXTRACTED_HEADER in lines else "schematic core"


def convert_point(spec, corner, load, rows):
    """Sensor, Cr and edge-time ratio T_sense / T_ref of one convert run, and its netlist."""
    run = Path(spec) / "convert" / f"{corner}_cs_{load}"
    try:
        figures = read_values(run / "post.log")
        capacitors = read_values(run / "capacitors.txt")
    except WaveformError as error:
        raise ValueError(str(error)) from None
    for name, found in (("period_ref_us", figures), ("period_sense_us", figures), ("cs", capacitors), ("cr", capacitors)):
        if not found.get(name, 0) > 0:
            raise ValueError(f"{run} gives no positive {name}")
    cs, cr = capacitors["cs"], capacitors["cr"]
    if abs(cs * 1e12 - float(load[:-1])) > 1e-6:
        raise ValueError(f"{run} simulated {cs * 1e12:g} pF, not {load}")
    ratio = figures["period_sense_us"] / figures["period_ref_us"]

    # the signed error must be the row's figure, which signoff holds as a magnitude
    key = ("ratio_error", f"{corner} cs={load}")
    if key not in rows:
        raise ValueError(f"values.csv has no ratio_error at {key[1]}")
    printed, _ = rows[key]
    netlist = core_netlist(run)
    error = (ratio / (cs / cr) - 1) * 100
    if abs(abs(error) - printed) > 5e-4:
        raise ValueError(f"{run}: the periods give a ratio error of {error:+.5f} %, values.csv {printed} %")
    return cs, cr, ratio, netlist


def transistor_linearity(spec, corner):
    """Departure of the convert runs' edge-time ratio from its end-point line over 12 to 14 pF.

    Cs/Cr is itself a straight line in Cs, so this is also the departure of the ratio error
    (ratio less Cs/Cr) from a straight line, in % of the ratio. Returns the signed departure at
    13 pF, the signed ratio errors in % at the three loads, and the netlist that ran.
    """
    rows = values_rows(spec)
    points = [convert_point(spec, corner, load, rows) for load in CONVERT_LOADS]
    capacitance = [point[0] for point in points]
    cr = points[0][1]
    if any(abs(point[1] / cr - 1) > 1e-6 for point in points):
        raise ValueError(f"the {corner} convert runs simulated different values of Cr")
    netlists = {point[3] for point in points}
    if len(netlists) != 1:
        raise ValueError(f"the {corner} convert runs ran on different netlists: {sorted(netlists)}")
    ratio = [point[2] for point in points]
    deviation, _ = endpoint_deviation(capacitance, ratio)
    errors = [(r / (c / cr) - 1) * 100 for c, r in zip(capacitance, ratio)]
    return deviation, errors, netlists.pop()


def main_transistors(spec, corners):
    try:
        results = [(corner, *transistor_linearity(spec, corner)) for corner in corners]
    except ValueError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"transistor figure: edge-time ratio T_sense/T_ref of the convert runs in {spec}")
    for corner, deviation, errors, netlist in results:
        listed = ", ".join(f"{error:+.4f}" for error in errors)
        print(f"{corner} ({netlist}): ratio error {listed} % at 12, 13, 14 pF; "
              f"departure from the end-point line {deviation:+.4f} % at 13 pF")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "linearity")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--points", type=int, default=21)
    parser.add_argument("--low", type=float, default=12e-12, help="smallest sensor, F")
    parser.add_argument("--high", type=float, default=14e-12, help="largest sensor, F")
    parser.add_argument("--transistors", type=Path, metavar="SPEC",
                        help="a sign-off run's spec folder, whose convert runs give the figure in place of the model")
    args = parser.parse_args(argv)
    if args.transistors:
        return main_transistors(args.transistors, args.corners)

    capacitances = np.linspace(args.low, args.high, args.points)
    args.out.mkdir(parents=True, exist_ok=True)
    rows = []
    results = []
    try:
        with tempfile.TemporaryDirectory() as workdir:
            image = compile_periods(workdir)
            for corner in args.corners:
                params = ROOT / "model" / f"tapir_{corner}.params"
                ratios = sweep(image, params, capacitances)
                rows += [(corner, f"{c * 1e12:.4f}", f"{r:.10f}") for c, r in zip(capacitances, ratios)]
                results.append((corner, *endpoint_deviation(capacitances, ratios)))
    except (ModelError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    table = args.out / "linearity.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "cs_pf", "ratio"))
        writer.writerows(rows)

    print(f"model figure: ratio f_ref/f_sense of the real-number model at {args.points} points, "
          f"{args.low * 1e12:g} to {args.high * 1e12:g} pF ({table})")
    for corner, deviation, index in results:
        print(f"{corner}: largest deviation from the end-point line {deviation:+.4f} % "
              f"at {capacitances[index] * 1e12:.1f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
