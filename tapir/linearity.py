"""Linearity of the model's ratio f_ref/f_sense over the sensor range, against the end-point line."""

import argparse
import csv
import sys
import tempfile
from pathlib import Path

import numpy as np

from tapir.model import ROOT, ModelError, compile_periods, run_periods

CORNERS = ("tt", "ss_cold", "ff_hot")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "linearity")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--points", type=int, default=21)
    parser.add_argument("--low", type=float, default=12e-12, help="smallest sensor, F")
    parser.add_argument("--high", type=float, default=14e-12, help="largest sensor, F")
    args = parser.parse_args(argv)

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

    print(f"model ratio f_ref/f_sense at {args.points} points, "
          f"{args.low * 1e12:g} to {args.high * 1e12:g} pF ({table})")
    for corner, deviation, index in results:
        print(f"{corner}: largest deviation from the end-point line {deviation:+.4f} % "
              f"at {capacitances[index] * 1e12:.1f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
