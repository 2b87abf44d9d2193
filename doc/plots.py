#!/usr/bin/env python3
"""Datasheet plots from one sign-off run's folders and the model's linearity sweep."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tapir.model import ROOT, ModelError, read_params  # noqa: E402
from tapir.waveform import WaveformError, read_raw  # noqa: E402

MODEL = ROOT / "model"

CORNERS = {"tt": "tt, 1.20 V, 27 C", "ss_cold": "ss, 1.08 V, -20 C", "ff_hot": "ff, 1.32 V, 85 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SENSORS = ("12p", "13p", "14p")


def printed(path):
    """name = number lines of a post or command log."""
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}


def conversions(spec):
    runs = {}
    for corner in CORNERS:
        for sensor in SENSORS:
            runs[corner, sensor] = printed(spec / "convert" / f"{corner}_cs_{sensor}" / "post.log")
    return runs


def ratio_plot(spec, sweep, out):
    rows = list(csv.DictReader(sweep.open()))
    runs = conversions(spec)
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, label in CORNERS.items():
        points = [(float(row["cs_pf"]) * 1e-12, float(row["ratio"])) for row in rows if row["corner"] == corner]
        cr = read_params(MODEL / f"tapir_{corner}.params")["cr"]
        cs, ratio = np.array(points).T
        axis.plot(cs / cr, (ratio / (cs / cr) - 1) * 100, color=COLOURS[corner], label=f"model, {label}")
        measured = [runs[corner, sensor] for sensor in SENSORS]
        axis.plot([run["cs_over_cr"] for run in measured],
                  [(run["count_ratio"] / run["cs_over_cr"] - 1) * 100 for run in measured],
                  "o", color=COLOURS[corner], label=f"transistors, n = 8, {label}")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("Cs / Cr")
    axis.set_ylabel("count ratio / (Cs / Cr) - 1 (%)")
    axis.set_title("Count ratio against Cs / Cr")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def frequency_plot(spec, out):
    runs = conversions(spec)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for place, corner in enumerate(CORNERS):
        reference = 1e3 / runs[corner, "13p"]["period_ref_us"]
        axis.plot(place - 0.15, reference, "s", color="black", label="reference (Cr)" if not place else None)
        for offset, sensor in zip((0, 0.1, 0.2), SENSORS):
            frequency = 1e3 / runs[corner, sensor]["period_sense_us"]
            axis.plot(place + offset, frequency, "o", color=COLOURS[corner])
            axis.annotate(sensor.replace("p", " pF"), (place + offset, frequency), fontsize=6,
                          xytext=(3, 0), textcoords="offset points")
    axis.set_xticks(range(len(CORNERS)), list(CORNERS.values()))
    axis.set_ylabel("oscillation frequency (kHz)")
    axis.set_title("Frequency of each channel over the corners")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def startup_plot(spec, out):
    folder = spec / "startup" / "tt_ramp_0"
    time, traces = read_raw(folder / "startup.raw", ["v(wake)", "v(osc_ref)", "v(xdut.xbias.x)"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot(time * 1e6, traces["v(wake)"], label="en, run_ref", color="grey")
    upper.plot(time * 1e6, traces["v(osc_ref)"], label="osc_ref", color="tab:blue", linewidth=0.7)
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="upper right")
    upper.set_title("Wake at tt: bias and reference oscillator, then a second wake")
    lower.plot(time * 1e6, traces["v(xdut.xbias.x)"] * 1e3, color="tab:green")
    lower.set_ylabel("bias resistor node (mV)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def current_plot(spec, out):
    folder = spec / "current" / "tt_cs_13p"
    time, traces = read_raw(folder / "current.raw", ["i(vdda)", "v(run_ref)", "v(run_sense)", "v(done)"])
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    current = -traces["i(vdda)"] * 1e6
    grid = np.arange(time[0], time[-1], 0.1e-6)
    window = 10
    smooth = np.convolve(np.interp(grid, time, current), np.ones(window) / window, mode="same")
    axis.plot(grid * 1e6, smooth, color="tab:blue", label="vdda current, 1 us average")
    top = max(smooth) * 1.1
    for name, colour in (("v(run_ref)", "grey"), ("v(run_sense)", "tab:orange"), ("v(done)", "black")):
        trace = traces[name]
        axis.plot(time * 1e6, trace / max(trace.max(), 1e-3) * top * 0.15, color=colour, linewidth=0.7,
                  label=name[2:-1])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("uA")
    axis.set_title("Supply current through a conversion at tt, n = 2, 13 pF")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def timing_plot(spec, out):
    folder = spec / "convert" / "tt_cs_13p"
    names = ["v(en)", "v(run_ref)", "v(osc_ref)", "v(run_sense)", "v(osc_sense)", "v(done)"]
    time, traces = read_raw(folder / "convert.raw", names)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for place, name in enumerate(names):
        trace = traces[name]
        level = len(names) - 1 - place
        axis.plot(time * 1e6, level * 1.5 + trace / max(trace.max(), 1e-3), color="tab:blue", linewidth=0.6)
        axis.text(-2, level * 1.5 + 0.3, name[2:-1], ha="right", fontsize=8)
    axis.set_yticks([])
    axis.set_xlim(left=0)
    axis.set_xlabel("time (us)")
    axis.set_title("Conversion at tt, n = 8, Cs = 13 pF (transistors, sequencer in d_cosim)")
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run of signoff/tapir.toml")
    parser.add_argument("sweep", type=Path, help="linearity.csv of make linearity")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        ratio_plot(args.spec, args.sweep, args.out / "datasheet_ratio.png")
        frequency_plot(args.spec, args.out / "datasheet_frequency.png")
        startup_plot(args.spec, args.out / "datasheet_startup.png")
        current_plot(args.spec, args.out / "datasheet_current.png")
        timing_plot(args.spec, args.out / "datasheet_timing.png")
    except (WaveformError, ModelError, KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
