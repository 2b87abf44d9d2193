#!/usr/bin/env python3
"""Extracted capacitance of matched nets of the two channels, compared pair by pair."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from tapir.netlist import spice_number

LIMIT_FF = 2.0

# Timing node, mirror outputs and the mirror's internal nodes, as the flat extraction names them
CORE_PAIRS = [
    ("node", "cref", "sense"),
    ("src", "x_ref_src", "x_sense_src"),
    ("snk", "x_ref_snk", "x_sense_snk"),
    ("ps", "x_ref_x_mirror_ps", "x_sense_x_mirror_ps"),
    ("ns", "x_ref_x_mirror_ns", "x_sense_x_mirror_ns"),
]

GROUND = {"0", "gnd"}


class MatchingError(Exception):
    """A netlist that cannot be read, or a net that is not in it."""


def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchingError(f"{path}: cannot be read ({error})") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MatchingError(f"{path}:{number}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def net_capacitance(path):
    """Total capacitance in F from each net to every other net and ground, and every net seen."""
    totals = defaultdict(float)
    nets = set()
    capacitors = 0
    for number, line in _logical_lines(path):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith(".subckt"):
            nets.update(fields[2:])
        elif head.startswith("."):
            continue
        elif head.startswith("c"):
            if len(fields) < 4:
                raise MatchingError(f"{path}:{number}: capacitor without two nodes and a value: {line}")
            first, second = fields[1], fields[2]
            text = fields[3].split("=", 1)[1] if fields[3].lower().startswith("c=") else fields[3]
            value = spice_number(text)
            if value is None or value < 0:
                raise MatchingError(f"{path}:{number}: capacitor value {fields[3]} cannot be read")
            capacitors += 1
            nets.update({first, second})
            if first == second:
                continue
            for net in (first, second):
                if net.lower() not in GROUND:
                    totals[net] += value
        else:
            # Device terminals: every field up to the model name that holds no '='
            nets.update(field for field in fields[1:] if "=" not in field)
    if capacitors == 0:
        raise MatchingError(f"{path}: no capacitors, so it was not extracted with capacitance")
    return dict(totals), nets


def compare(path, pairs, limit_ff=LIMIT_FF):
    """Rows of (label, ref net, ref fF, sense net, sense fF, difference fF)."""
    totals, nets = net_capacitance(path)
    rows = []
    for label, reference, sense in pairs:
        for net in (reference, sense):
            if net not in nets:
                raise MatchingError(f"{path}: net {net} is not in the netlist")
            if net not in totals:
                raise MatchingError(f"{path}: net {net} has no extracted capacitance")
        ref_ff, sense_ff = totals[reference] * 1e15, totals[sense] * 1e15
        rows.append((label, reference, ref_ff, sense, sense_ff, sense_ff - ref_ff))
    return rows


def parse_pair(text):
    parts = text.split(":")
    if len(parts) == 2 and all(parts):
        return (parts[0], parts[0], parts[1])
    if len(parts) == 3 and all(parts):
        return tuple(parts)
    raise argparse.ArgumentTypeError(f"{text}: give REF:SENSE or LABEL:REF:SENSE")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--pair", action="append", type=parse_pair,
                        help="LABEL:REF:SENSE or REF:SENSE (default: the core's timing node, src, snk, ps, ns)")
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="largest difference in fF")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.netlist, args.pair or CORE_PAIRS, args.limit)
    except MatchingError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 2

    failed = 0
    for label, reference, ref_ff, sense, sense_ff, difference in rows:
        verdict = "ok" if abs(difference) <= args.limit else "over"
        failed += verdict == "over"
        print(f"{label:6s} {reference} {ref_ff:.3f} fF  {sense} {sense_ff:.3f} fF  "
              f"difference {difference:+.3f} fF  {verdict}")
    worst = max(rows, key=lambda row: abs(row[5]))
    print(f"{len(rows)} pairs, {failed} over {args.limit:g} fF, largest difference "
          f"{abs(worst[5]):.3f} fF on {worst[0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
