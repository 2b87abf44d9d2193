"""Figures of the transistor benches, from the raw files their decks write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from tapir.waveform import WaveformError, count_from_bits, crossings, duty, read_raw, value_at, worst

GATE_MARGIN = 0.3
CHANNELS = ("ref", "sense")
COUNT_BITS = 21


def read_values(path):
    """name = number lines that a deck wrote with echo."""
    if not path.exists():
        raise WaveformError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise WaveformError(f"{path}: cannot read '{line}'")
        values[match[1]] = float(match[2])
    return values


def counted_edges(time, osc, run, threshold, periods):
    """The rising edges of the n periods that the sequencer counted: the last n + 1 before run falls."""
    run_rise, run_fall = edges_of(time, run, threshold)
    rising = crossings(time, osc, threshold, rising=True)
    inside = rising[(rising > run_rise) & (rising < run_fall)]
    if len(inside) < periods + 1:
        raise WaveformError(f"only {len(inside)} rising edges while run was high, {periods + 1} needed")
    return inside[-(periods + 1):]


def window_periods(periods):
    """Periods of each count window of a conversion, by channel, in the order they run.

    The reference channel is counted in two windows around the sense window, the first taking the
    odd period of an odd n. At n = 1 the second one is empty and is left out.
    """
    second = periods // 2
    return {"ref": [periods - second] + ([second] if second else []), "sense": [periods]}


def pulses(time, signal, threshold):
    """(rise, fall) of each pulse of a signal; one still high at the end falls with the run."""
    rises = crossings(time, signal, threshold, rising=True)
    falls = crossings(time, signal, threshold, rising=False)
    found = []
    for rise in rises:
        after = falls[falls > rise]
        found.append((rise, after[0] if len(after) else time[-1]))
    return found


def counted_windows(time, osc, run, threshold, windows, skipped=None):
    """The rising edges that the sequencer counted in each window of one channel.

    Each pulse of run is one window, and its counted edges are the last n_w + 1 before run falls.
    A fixed enable sequence gives skipped, the edges that each window must have before its count.
    """
    found = pulses(time, run, threshold)
    if len(found) != len(windows):
        raise WaveformError(f"run rose {len(found)} times, {len(windows)} windows expected")
    rising = crossings(time, osc, threshold, rising=True)
    counted = []
    for (start, end), periods in zip(found, windows):
        inside = rising[(rising > start) & (rising < end)]
        if len(inside) < periods + 1:
            raise WaveformError(f"only {len(inside)} rising edges in the window from {start:.4g} s, "
                                f"{periods + 1} needed")
        if skipped is not None and len(inside) != periods + 1 + skipped:
            raise WaveformError(f"{len(inside)} rising edges in the window from {start:.4g} s, "
                                f"{periods + 1 + skipped} expected")
        counted.append(inside[-(periods + 1):])
    return counted


def edges_of(time, signal, threshold):
    """First rise and the fall after it of a signal that pulses once."""
    rises = crossings(time, signal, threshold, rising=True)
    if not len(rises):
        raise WaveformError("a run signal never rises")
    falls = crossings(time, signal, threshold, rising=False)
    falls = falls[falls > rises[0]]
    return rises[0], falls[0] if len(falls) else time[-1]


def duties(time, osc, rising, threshold):
    """High share of each period that starts at a rising edge, in percent."""
    falling = crossings(time, osc, threshold, rising=False)
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    return 100.0 * duty(rising, falling)


PATHS = {"charge": ("chg_p", "chg_n"), "discharge": ("dis_p", "dis_n")}


def path_events(time, gates, vdda):
    """Times at which the charge and the discharge path start and stop conducting.

    A transmission gate conducts while either half does, and a half counts as on once its gate is
    GATE_MARGIN from its off rail, which is conservative against threshold voltages near 0.4 V.
    """
    levels = {"chg_p": (vdda - GATE_MARGIN, False), "dis_p": (vdda - GATE_MARGIN, False),
              "chg_n": (GATE_MARGIN, True), "dis_n": (GATE_MARGIN, True)}
    state, changes = {}, []
    for gate, (level, on_when_high) in levels.items():
        values = gates[gate]
        state[gate] = bool(values[0] > level) == on_when_high
        changes += [(moment, gate, on_when_high) for moment in crossings(time, values, level, rising=True)]
        changes += [(moment, gate, not on_when_high) for moment in crossings(time, values, level, rising=False)]
    conducting = {path: any(state[gate] for gate in halves) for path, halves in PATHS.items()}
    events = [(time[0], path, True) for path, on in conducting.items() if on]
    for moment, gate, on in sorted(changes):
        state[gate] = on
        for path, halves in PATHS.items():
            now = any(state[gate] for gate in halves)
            if now != conducting[path]:
                conducting[path] = now
                events.append((moment, path, now))
    return events


def gaps(events):
    """Gap from one path stopping to the other starting; negative for the time both conduct."""
    conducting = {"charge": False, "discharge": False}
    last_off = {"charge": None, "discharge": None}
    overlap_from, found = None, []
    for moment, path, on in events:
        other = "discharge" if path == "charge" else "charge"
        if on and conducting[other]:
            overlap_from = moment
        elif on and last_off[other] is not None:
            found.append(moment - last_off[other])
        elif not on and conducting[other] and overlap_from is not None:
            found.append(-(moment - overlap_from))
            overlap_from = None
        conducting[path] = on
        if not on:
            last_off[path] = moment
    return found


def convert(folder):
    capacitors = read_values(folder / "capacitors.txt")
    periods = int(capacitors["n"])
    names = ["v(vdda)", "v(done)", "v(error)"] + [f"v(osc_{channel})" for channel in CHANNELS] + [f"v(run_{channel})" for channel in CHANNELS]
    names += [f"v(xhost.c{letter}{bit})" for letter in "rs" for bit in range(COUNT_BITS)]
    gate_names = [f"v(xdut.xcore.x_{channel}.{gate})" for channel in CHANNELS for gate in ("chg_p", "chg_n", "dis_p", "dis_n")]
    time, traces = read_raw(folder / "convert.raw", names + gate_names)
    vdda = float(np.median(traces["v(vdda)"]))
    threshold = vdda / 2

    if traces["v(done)"][-1] < threshold or traces["v(error)"][-1] > threshold:
        raise WaveformError("the conversion did not end with done and without error")

    windows = window_periods(periods)
    counted = {channel: counted_windows(time, traces[f"v(osc_{channel})"], traces[f"v(run_{channel})"], threshold,
                                        windows[channel]) for channel in CHANNELS}
    period = {channel: sum(edges_[-1] - edges_[0] for edges_ in found) / periods for channel, found in counted.items()}
    expected = capacitors["cs"] / capacitors["cr"]
    ratio = period["sense"] / period["ref"]

    counts = {}
    for letter, channel in (("r", "ref"), ("s", "sense")):
        counts[channel] = count_from_bits([traces[f"v(xhost.c{letter}{bit})"][-1] for bit in range(COUNT_BITS)], threshold)
    if not counts["ref"] or not counts["sense"]:
        raise WaveformError(f"a latched count is zero: {counts}")

    figures = {
        "period_ref_us": period["ref"] * 1e6,
        "period_sense_us": period["sense"] * 1e6,
        "cr_pf": capacitors["cr"] * 1e12,
        "ratio_error_pct": abs(ratio / expected - 1) * 100,
        "count_ref": counts["ref"],
        "count_sense": counts["sense"],
        "count_ratio": counts["sense"] / counts["ref"],
        "cs_over_cr": expected,
        "count_error_pct": abs(counts["sense"] / counts["ref"] / expected - 1) * 100,
    }
    for channel in CHANNELS:
        shares = np.concatenate([duties(time, traces[f"v(osc_{channel})"], edges_, threshold) for edges_ in counted[channel]])
        figures[f"duty_{channel}_pct"] = worst(shares, 50.0)

    found = []
    for channel in CHANNELS:
        gates = {gate: traces[f"v(xdut.xcore.x_{channel}.{gate})"] for gate in ("chg_p", "chg_n", "dis_p", "dis_n")}
        found += gaps(path_events(time, gates, vdda))
    if len(found) < 4 * periods:
        raise WaveformError(f"only {len(found)} path changes found")
    figures["gap_min_ns"] = min(found) * 1e9
    return figures


def window_period(time, osc, threshold, start, end, least=2):
    """Mean period of the rising edges between two times, over least periods or more."""
    rising = crossings(time, osc, threshold, rising=True)
    inside = rising[(rising > start) & (rising < end)]
    if len(inside) < least + 1:
        raise WaveformError(f"only {len(inside)} rising edges between {start:.4g} s and {end:.4g} s")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


SETTLE_REF = 12e-6
SETTLE_SENSE = 4e-6


def running_ratio(time, traces, suffix, threshold, settle_ref=SETTLE_REF, least=2):
    """T_sense / T_ref of one IP run by a fixed enable sequence, from its settled periods."""
    ref_on, ref_off = edges_of(time, traces[f"v(run_ref{suffix})"], threshold)
    sense_on, sense_off = edges_of(time, traces[f"v(run_sense{suffix})"], threshold)
    period_ref = window_period(time, traces[f"v(osc_ref{suffix})"], threshold, ref_on + settle_ref, ref_off, least)
    period_sense = window_period(time, traces[f"v(osc_sense{suffix})"], threshold, sense_on + SETTLE_SENSE,
                                 sense_off, least)
    return period_sense / period_ref


# Each Schmitt trip costs about 1300 time points, so the mismatch and supply benches time one
# settled period of each channel. At tt the reference period is settled to 0.01% from its second
# rising edge (about 10 us after en), and successive periods agree to 0.002%.
ONE_PERIOD_SETTLE_REF = 8e-6


def mismatch(folder):
    capacitors = read_values(folder / "capacitors.txt")
    names = ["v(vdda)", "v(osc_ref)", "v(osc_sense)", "v(run_ref)", "v(run_sense)"]
    time, traces = read_raw(folder / "mismatch.raw", names)
    threshold = float(np.median(traces["v(vdda)"])) / 2
    ratio = running_ratio(time, traces, "", threshold, settle_ref=ONE_PERIOD_SETTLE_REF, least=1)
    return {"ratio_deviation_pct": (ratio / (capacitors["cs"] / capacitors["cr"]) - 1) * 100}


def supply(folder):
    names = [f"v({signal}_{end})" for end in ("low", "high") for signal in ("vdda", "osc_ref", "osc_sense", "run_ref", "run_sense")]
    time, traces = read_raw(folder / "supply.raw", names)
    ratios = {}
    for end in ("low", "high"):
        threshold = float(np.median(traces[f"v(vdda_{end})"])) / 2
        ratios[end] = running_ratio(time, traces, f"_{end}", threshold, settle_ref=ONE_PERIOD_SETTLE_REF, least=1)
    return {"ratio_low": ratios["low"], "ratio_high": ratios["high"],
            "ratio_change_pct": abs(ratios["high"] / ratios["low"] - 1) * 100}


# Drift bench: a steady copy and a moving one, run by one fixed enable sequence in the sequencer's
# order. The moving copy's vdda drifts over the counted windows, or steps as the sense window opens.
DRIFT_COPIES = ("steady", "moving")
DRIFT_PERIODS = 4
MOVES_MV = {"drift": -10.0, "step": -5.0}
HALF_CYCLE = 31.25e-9


def fixed_windows(time, traces, suffix, threshold, periods):
    """Counted edges of each window of one copy run by a fixed enable sequence.

    Every window skips exactly one rising edge: the first reference window the one that ends the
    charge from 0 V after en, the others the one after their restart.
    """
    windows = window_periods(periods)
    return {channel: counted_windows(time, traces[f"v(osc_{channel}{suffix})"], traces[f"v(run_{channel}{suffix})"],
                                     threshold, windows[channel], skipped=1) for channel in CHANNELS}


def half_cycles(edges_):
    """Half cycles of a 16 MHz clock, both edges counted, between the first and last edge."""
    return int(np.floor(edges_[-1] / HALF_CYCLE) - np.floor(edges_[0] / HALF_CYCLE))


def supply_change(time, vdda, start, end):
    """Change of a supply between two moments, in millivolts."""
    return (value_at(time, vdda, end) - value_at(time, vdda, start)) * 1e3


def drift_case():
    """'step' or 'drift', from the deck parameter stepped that the run was given."""
    stepped = os.environ.get("SIGNOFF_STEPPED")
    try:
        value = float(stepped)
    except (TypeError, ValueError):
        raise WaveformError(f"the run gives stepped = {stepped}, 0 or 1 needed") from None
    if value not in (0.0, 1.0):
        raise WaveformError(f"the run gives stepped = {stepped}, 0 or 1 needed")
    return "step" if value else "drift"


def drift(folder):
    case = drift_case()
    names = [f"v({signal}_{copy})" for copy in DRIFT_COPIES for signal in ("vdda", "osc_ref", "osc_sense", "run_ref", "run_sense")]
    time, traces = read_raw(folder / "drift.raw", names)
    threshold = float(np.median(traces["v(vdda_steady)"])) / 2
    ratio, counts, first_window, counted = {}, {}, {}, {}
    for copy in DRIFT_COPIES:
        counted[copy] = fixed_windows(time, traces, f"_{copy}", threshold, DRIFT_PERIODS)
        durations = {channel: sum(edges_[-1] - edges_[0] for edges_ in found) for channel, found in counted[copy].items()}
        ratio[copy] = durations["sense"] / durations["ref"]
        first = counted[copy]["ref"][0]
        first_window[copy] = (durations["sense"] / DRIFT_PERIODS) / ((first[-1] - first[0]) / (len(first) - 1))
        tally = {channel: sum(half_cycles(edges_) for edges_ in found) for channel, found in counted[copy].items()}
        counts[copy] = tally["sense"] / tally["ref"]

    # The drift must span the counted windows, and the step must come between the first two.
    windows = counted["moving"]
    if case == "drift":
        start, end = windows["ref"][0][0], windows["ref"][-1][-1]
    else:
        start, end = windows["ref"][0][-1], windows["sense"][0][0]
    moved = supply_change(time, traces["v(vdda_moving)"], start, end)
    whole = supply_change(time, traces["v(vdda_moving)"], windows["ref"][0][0], windows["ref"][-1][-1])
    if abs(moved / MOVES_MV[case] - 1) > 0.05 or abs(whole / MOVES_MV[case] - 1) > 0.05:
        raise WaveformError(f"vdda moved {moved:.2f} mV where the {case} was expected ({MOVES_MV[case]} mV), "
                            f"{whole:.2f} mV over the counted windows")

    def change(figures):
        return (figures["moving"] / figures["steady"] - 1) * 100

    figures = {"ratio_steady": ratio["steady"], "ratio_moving": ratio["moving"], f"{case}_mv": moved}
    if case == "drift":
        figures |= {"ratio_change_pct": abs(change(ratio)), "ratio_shift_pct": change(ratio),
                    "count_change_pct": change(counts), "first_window_change_pct": change(first_window)}
    else:
        figures |= {"step_ratio_change_pct": change(ratio), "step_count_change_pct": change(counts),
                    "step_first_window_change_pct": change(first_window)}
    return figures


def settled_from(values, tolerance):
    """First index from which every value lies within tolerance of the last ones' mean."""
    settled = np.mean(values[-2:])
    outside = np.flatnonzero(np.abs(values / settled - 1) > tolerance)
    return 0 if not len(outside) else outside[-1] + 1


# Each oscillator edge kicks the bias loop by about 1.5%, and it recovers within a microsecond.
# The reference current is averaged over BIAS_AVERAGE, and its settling is judged outside
# KICK_RECOVERY after each edge. The largest kick after settling is printed on its own.
# Where the oscillator runs fast (303 kHz at the crossing of ss transistors with bcs passives),
# both windows shrink in proportion, so that together they take at most KICKED_SHARE of the
# settled half period and leave a quiet stretch between edges.
BIAS_AVERAGE = 0.5e-6
KICK_RECOVERY = 1e-6
KICKED_SHARE = 0.7


def sliding_mean(time, values, start, end, width, step=0.05e-6):
    """Mean of a trace over [t, t + width] for t from start to end, on a regular grid."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    moments = np.arange(start, end, step)
    means = (np.interp(moments + width, time, integral) - np.interp(moments, time, integral)) / width
    return moments, means


# Under this drop across the reference resistor (about 0.3 uA) the bias counts as not started.
BIAS_ALIVE_V = 0.05


def wake_time(rising, start, end):
    """Time from en to the end of the first period within 1%, after which every period stays within 1%.

    A wake that never settles within its window is given the window's length, a bound that it
    took at least that long.
    """
    inside = rising[(rising > start) & (rising < end)]
    if len(inside) < 4:
        return end - start
    periods = np.diff(inside)
    first_good = settled_from(periods, 0.01)
    if first_good > len(periods) - 3:
        return end - start
    return inside[first_good + 1] - start


def kick_windows(switching, start, end):
    """Averaging and recovery windows, from the half period of the last edges between two times."""
    edges = switching[(switching > start) & (switching < end)]
    if len(edges) < 5:
        return BIAS_AVERAGE, KICK_RECOVERY
    half_period = float(np.median(np.diff(edges[-5:])))
    scale = min(1.0, KICKED_SHARE * half_period / (BIAS_AVERAGE + KICK_RECOVERY))
    return BIAS_AVERAGE * scale, KICK_RECOVERY * scale


def bias_settling(time, probe, switching, start, end):
    """Time from en to the reference current within 1% of its settled value, and the largest kick after."""
    average, recovery = kick_windows(switching, start, end)
    moments, current = sliding_mean(time, probe, start, end - average, average)
    kicked = np.zeros(len(moments), dtype=bool)
    for edge in switching[(switching > start) & (switching < end)]:
        kicked |= (moments > edge - average) & (moments < edge + recovery)
    quiet = ~kicked & (moments > end - 6e-6)
    if quiet.sum() < 10:
        raise WaveformError("no quiet stretch to take the settled bias current from")
    settled = np.mean(current[quiet])
    if settled < BIAS_ALIVE_V:
        return end - start, 0.0
    deviation = np.abs(current / settled - 1)
    outside = np.flatnonzero((deviation > 0.01) & ~kicked)
    settled_at = moments[outside[-1] + 1] if len(outside) else start
    after = kicked & (moments > settled_at)
    return settled_at - start, 100 * deviation[after].max() if after.any() else 0.0


def startup(folder):
    names = ["v(wake)", "v(osc_ref)", "v(vdda)", "v(xdut.xbias.x)"]
    time, traces = read_raw(folder / "startup.raw", names)
    threshold = float(traces["v(vdda)"][-1]) / 2
    # time is counted from the start of the en edge, which ramps with the logic supply in one case
    level = traces["v(wake)"].max()
    wakes = crossings(time, traces["v(wake)"], 0.02 * level, rising=True)
    sleeps = crossings(time, traces["v(wake)"], 0.5 * level, rising=False)
    if len(wakes) != 2 or len(sleeps) != 1:
        raise WaveformError("the deck should wake the IP twice")
    rising = crossings(time, traces["v(osc_ref)"], threshold, rising=True)
    switching = np.sort(np.concatenate([rising, crossings(time, traces["v(osc_ref)"], threshold, rising=False)]))
    # the reference current, as its drop across the rppd resistor
    probe = traces["v(xdut.xbias.x)"]

    figures = {}
    for number, (start, end) in enumerate(((wakes[0], sleeps[0]), (wakes[1], time[-1])), 1):
        figures[f"time_us_wake{number}"] = wake_time(rising, start, end) * 1e6
        settling, kick = bias_settling(time, probe, switching, start, end)
        figures[f"bias_us_wake{number}"] = settling * 1e6
        figures[f"bias_kick_pct_wake{number}"] = kick
    for name in ("time_us", "bias_us", "bias_kick_pct"):
        figures[name] = max(figures[f"{name}_wake1"], figures[f"{name}_wake2"])
    return figures


def average(time, values, start, end):
    window = (time >= start) & (time <= end)
    if window.sum() < 10:
        raise WaveformError(f"too few points between {start:.4g} s and {end:.4g} s")
    return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])


def current(folder):
    names = ["v(vdda)", "i(vdda)", "v(run_ref)", "v(done)", "v(error)", "v(osc_ref)"]
    time, traces = read_raw(folder / "current.raw", names)
    threshold = float(np.median(traces["v(vdda)"])) / 2
    supply_current = -traces["i(vdda)"]
    ref_on, ref_off = edges_of(time, traces["v(run_ref)"], threshold)
    rising = crossings(time, traces["v(osc_ref)"], threshold, rising=True)
    rising = rising[(rising > ref_on + SETTLE_REF) & (rising < ref_off)]
    if len(rising) < 3:
        raise WaveformError("too few reference periods for the active current")
    done = crossings(time, traces["v(done)"], threshold, rising=True)
    quiet_from = time[-1] - 10e-6
    if not len(done) or done[0] > quiet_from - 20e-6 or traces["v(error)"][-1] > threshold:
        raise WaveformError("the conversion did not end cleanly 20 us before the power-down window")
    return {"active_ua": average(time, supply_current, rising[0], rising[-1]) * 1e6,
            "powerdown_na": average(time, supply_current, quiet_from, time[-1]) * 1e9}


# Offset bench: the sense channel of two copies of the IP, each on its own sensor load and bias
OFFSET_LOADS = {
    "low": {"node": "v(sense_low)", "capacitor": "v(xsensor_low.plate)", "channel": "xdut_low.xcore.x_sense"},
    "high": {"node": "v(sense_high)", "capacitor": "v(xsensor_high.plate)", "channel": "xdut_high.xcore.x_sense"},
}

# Each edge kicks the bias by about 1.5% for about a microsecond, so every ramp is fitted over the
# same stretch of time after its turn on both loads. The kick then scales both slopes alike and
# leaves Cp alone. The stretch is this share of the shorter of the two ramps.
SLOPE_WINDOW = (0.35, 0.8)


def turns(events):
    """(kind, off, on) of each turn: 'high' where the charge path stops and the discharge path starts."""
    conducting = {"charge": False, "discharge": False}
    last_off, found = None, []
    for moment, path, on in events:
        other = "discharge" if path == "charge" else "charge"
        if on and conducting[other]:
            raise WaveformError(f"both paths conduct at {moment:.6g} s")
        if on and last_off is not None and last_off[1] == other:
            found.append(("high" if other == "charge" else "low", last_off[0], moment))
        conducting[path] = on
        last_off = (moment, path) if not on else None
    return found


def line_slope(time, values, start, end):
    """Slope of a straight line fitted to a trace between two times, on a uniform grid."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"no trace between {start:.6g} s and {end:.6g} s")
    grid = np.linspace(start, end, 201)
    return float(np.polyfit(grid - start, np.interp(grid, time, values), 1)[0])


def turn_figures(time, node, capacitor, found, slopes, thresholds):
    """Delay, gap and step of every turn that has a whole ramp on each side.

    slopes[k] is the slope of the ramp from turn k to turn k + 1. The step is taken on the
    capacitor's own voltage, so the sensor lead's drop, which reverses at each turn, stays out of
    it. Each ramp is a straight line at its fitted slope through the node's threshold crossing at
    its end. The step is the new ramp's line at the moment the new path conducts, less the old
    ramp's line at the moment the old path stopped, counted positive along the new ramp. So a
    half period, from one threshold crossing to the next, is exactly
    t_d + t_gap + (window + slope_old t_d - step) / slope_new, with the slopes as magnitudes and
    the window as the capacitor sees it (dV less twice the lead's drop). The step holds the
    charge that the reconnected mirror output dumps, the injection of the switching gates, the
    bias kick and the ramp's bend near each threshold.
    """
    vh, vl = thresholds
    results = []
    for index in range(1, len(slopes)):
        kind, off, on = found[index]
        level, next_level, rising = (vh, vl, True) if kind == "high" else (vl, vh, False)
        before = crossings(time, node, level, rising=rising)
        before = before[(before > found[index - 1][2]) & (before < off)]
        after = crossings(time, node, next_level, rising=not rising)
        after = after[(after > on) & (after < found[index + 1][1])]
        if not (len(before) and len(after)):
            raise WaveformError(f"no threshold crossing around the turn at {off:.6g} s")
        # The switch's gates kick the node across the threshold again just before the path turns
        # off where the capacitor sits behind the pad resistor, so the ramp's own crossing is the
        # first one after the previous turn.
        cross, next_cross = before[0], after[0]
        old_line = np.interp(cross, time, capacitor) + slopes[index - 1] * (off - cross)
        new_line = np.interp(next_cross, time, capacitor) + slopes[index] * (on - next_cross)
        results.append({"kind": kind, "delay": off - cross, "gap": on - off,
                        "step": (new_line - old_line) * np.sign(slopes[index])})
    return results


def loop_delays(time, node, gates, vdda, thresholds):
    """Mean delay from the node crossing VH (VL) to the charge (discharge) path off, by turn kind.

    The turn that ends the first charge from 0 V is left out, as in turn_figures.
    """
    vh, vl = thresholds
    found = turns(path_events(time, gates, vdda))
    delays = {"high": [], "low": []}
    for (_, _, previous_on), (kind, off, _) in zip(found, found[1:]):
        level, rising = (vh, True) if kind == "high" else (vl, False)
        before = crossings(time, node, level, rising=rising)
        before = before[(before > previous_on) & (before < off)]
        if not len(before):
            raise WaveformError(f"no threshold crossing ahead of the turn at {off:.6g} s")
        # behind a series resistor the switch's gates can kick the node back across the threshold
        # just before the turn, so the ramp's own crossing is the first one
        delays[kind].append(off - before[0])
    for kind, found_delays in delays.items():
        if not found_delays:
            raise WaveformError(f"no whole {kind} turn after the first charge")
    return {kind: float(np.mean(found_delays)) for kind, found_delays in delays.items()}


def load_name(capacitance):
    """A fit load as the offset figures name it, 10p for 10 pF."""
    picofarads = capacitance * 1e12
    if not (picofarads > 0 and abs(picofarads - round(picofarads)) < 1e-3):
        raise WaveformError(f"a fit load of {picofarads:g} pF is not a whole number of picofarads")
    return f"{round(picofarads)}p"


def offset(folder):
    values = read_values(folder / "offset.txt")
    for name in ("vh", "vl", "cr", "c_low", "c_high", "c_pad"):
        if name not in values:
            raise WaveformError(f"offset.txt gives no {name}")
    if not 0 < values["vl"] < values["vh"]:
        raise WaveformError(f"thresholds out of order: VH {values['vh']} V, VL {values['vl']} V")
    if not 0 < values["c_low"] < values["c_high"]:
        raise WaveformError(f"fit loads out of order: {values['c_low']} F and {values['c_high']} F")
    # a few attofarads either side of zero without a pad
    if values["c_pad"] < -1e-18:
        raise WaveformError(f"negative pad capacitance {values['c_pad']} F")
    c_pad = values["c_pad"] if values["c_pad"] > 0 else 0.0
    thresholds = values["vh"], values["vl"]
    label = {end: load_name(values[f"c_{end}"]) for end in OFFSET_LOADS}
    if label["low"] == label["high"]:
        raise WaveformError(f"both fit loads are {label['low']}")
    # each sense pin carries its pad, so the node's known load is the sensor and the pad
    capacitance = {end: values[f"c_{end}"] + c_pad for end in OFFSET_LOADS}
    names = ["v(vdda)"]
    for load in OFFSET_LOADS.values():
        names += [load["node"], load["capacitor"]] + [f"v({load['channel']}.{gate})" for gate in ("chg_p", "chg_n", "dis_p", "dis_n")]
    time, traces = read_raw(folder / "offset.raw", list(dict.fromkeys(names)))
    vdda = float(np.median(traces["v(vdda)"]))

    # Turns, and the ramps between them, counted from the turn that ends the first charge
    found = {}
    for end, load in OFFSET_LOADS.items():
        gates = {gate: traces[f"v({load['channel']}.{gate})"] for gate in ("chg_p", "chg_n", "dis_p", "dis_n")}
        found[end] = turns(path_events(time, gates, vdda))
        if len(found[end]) < 4 or found[end][0][0] != "high":
            raise WaveformError(f"{len(found[end])} turns on the {label[end]} load, 4 or more needed from the first high one")
    ramps = min(len(found[end]) for end in OFFSET_LOADS) - 1

    slopes = {end: [] for end in OFFSET_LOADS}
    for index in range(ramps):
        length = min(found[end][index + 1][1] - found[end][index][2] for end in OFFSET_LOADS)
        for end in OFFSET_LOADS:
            start = found[end][index][2]
            slopes[end].append(line_slope(time, traces[OFFSET_LOADS[end]["capacitor"]],
                                          start + SLOPE_WINDOW[0] * length, start + SLOPE_WINDOW[1] * length))

    figures = {"vh_v": values["vh"], "vl_v": values["vl"], "cr_pf": values["cr"] * 1e12,
               "load_low_pf": values["c_low"] * 1e12, "load_high_pf": values["c_high"] * 1e12,
               "c_pad_ff": c_pad * 1e15}

    # Ip, In and Cp from the two loads, which carry the same current
    # Cp is taken for each direction, because the node's load changes with the Schmitt trigger's
    # state and with the path that is connected. It leaves out the pad, which is a known load.
    parasitic, current, ramp = {}, {}, {}
    for direction, sign in (("up", 1), ("down", -1)):
        ramp[direction] = {end: sign * np.mean([slope for slope in slopes[end] if sign * slope > 0]) for end in OFFSET_LOADS}
        fast, slow = ramp[direction]["low"], ramp[direction]["high"]
        if abs(fast / slow - 1) < 1e-3:
            raise WaveformError(f"the two loads ramp {direction} at the same slope, so Cp cannot be told apart")
        parasitic[direction] = (slow * capacitance["high"] - fast * capacitance["low"]) / (fast - slow)
        current[direction] = fast * (capacitance["low"] + parasitic[direction])
    figures.update({"ip_ua": current["up"] * 1e6, "in_ua": current["down"] * 1e6,
                    "cp_up_ff": parasitic["up"] * 1e15, "cp_down_ff": parasitic["down"] * 1e15})
    for direction in ("up", "down"):
        for end in OFFSET_LOADS:
            figures[f"slope_{direction}_{label[end]}_mv_ns"] = ramp[direction][end] * 1e-6

    for end, load in OFFSET_LOADS.items():
        measured = turn_figures(time, traces[load["node"]], traces[load["capacitor"]], found[end][:ramps + 1],
                                slopes[end], thresholds)

        def mean(kind, key):
            picked = [turn[key] for turn in measured if turn["kind"] == kind]
            if not picked:
                raise WaveformError(f"no whole {kind} turn on the {label[end]} load")
            return float(np.mean(picked))

        name = label[end]
        figures[f"td_rise_{name}_ns"] = mean("high", "delay") * 1e9
        figures[f"td_fall_{name}_ns"] = mean("low", "delay") * 1e9
        figures[f"gap_high_{name}_ns"] = mean("high", "gap") * 1e9
        figures[f"gap_low_{name}_ns"] = mean("low", "gap") * 1e9
        # the charge behind each step, with the Cp of the new ramp's direction
        for kind, direction in (("high", "down"), ("low", "up")):
            figures[f"step_{kind}_{name}_mv"] = mean(kind, "step") * 1e3
            figures[f"dump_{kind}_{name}_fc"] = mean(kind, "step") * (capacitance[end] + parasitic[direction]) * 1e15
    return figures


# Jitter bench: the trigger's input-referred noise weighted by its crossing
def noise_spectrum(path):
    """Frequency and power density of an input-referred noise spectrum that ngspice's wrdata wrote."""
    if not path.exists():
        raise WaveformError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 10 or not np.all(np.diff(data[:, 0]) > 0):
        raise WaveformError(f"{path} holds no spectrum")
    if not (np.all(np.isfinite(data[:, :2])) and np.all(data[:, :2] > 0)):
        raise WaveformError(f"{path} holds a frequency or density that is not positive")
    return data[:, 0], data[:, 1] ** 2


# Grid steps per period of the correlation term cos(2 pi f T)
GRID_PER_PERIOD = 40


def uniform_spectrum(frequency, density, period):
    """The density on a uniform grid of step 1 / (GRID_PER_PERIOD T), interpolated in log-log.

    ngspice writes the spectrum at a fixed number of points a decade, which above a few hundred
    kilohertz is coarser than one cycle of cos(2 pi f T), so the correlation term would alias.
    """
    step = 1 / (GRID_PER_PERIOD * period)
    grid = np.arange(frequency[0], frequency[-1], step)
    if len(grid) < 2:
        raise WaveformError("the noise spectrum spans less than two grid steps")
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return grid, values


def crossing_variance(frequency, density, decide, weight=None):
    """Noise power that a crossing sees: the density through a box-car average over the trigger's
    decision time, whose noise bandwidth is 1 / (2 decide), times any further weight."""
    shaped = density * np.sinc(frequency * decide) ** 2
    if weight is not None:
        shaped = shaped * weight
    return float(np.trapezoid(shaped, frequency))


def jitter(folder):
    """Period jitter of the reference channel, an estimate from .noise.

    A threshold noise sample n moves the node's turning level, so it lengthens the ramp before the
    turn and the ramp after it. A period from one rising edge to the next then holds the two VH
    samples at its ends once each (one period apart, so they add with their correlation) and the VL
    sample in its middle twice. The period between falling edges has the roles swapped, and the
    larger of the two is taken. The ramps' current noise adds as its own white term.
    """
    values = read_values(folder / "jitter.txt")
    for name in ("period_s", "slope_rise", "slope_fall", "decide_high", "decide_low", "var_charge", "var_discharge"):
        if name not in values or not values[name] > 0:
            raise WaveformError(f"jitter.txt gives no positive {name}")
    period, rise, fall = values["period_s"], values["slope_rise"], values["slope_fall"]
    spectra = {kind: uniform_spectrum(*noise_spectrum(folder / f"jitter_{kind}.txt"), period) for kind in ("high", "low")}

    def ends_and_middle(ends, middle):
        """Variance of a period that begins and ends on an `ends` crossing, from the thresholds."""
        frequency, density = spectra[ends]
        first, second = (1 / fall, 1 / rise) if ends == "high" else (1 / rise, 1 / fall)
        pair = first ** 2 + second ** 2 + 2 * first * second * np.cos(2 * np.pi * frequency * period)
        decide = values[f"decide_{ends}"]
        frequency_middle, density_middle = spectra[middle]
        return (crossing_variance(frequency, density, decide, pair)
                + (1 / rise + 1 / fall) ** 2 * crossing_variance(frequency_middle, density_middle, values[f"decide_{middle}"]))

    threshold = {"rising": ends_and_middle("high", "low"), "falling": ends_and_middle("low", "high")}
    edge = max(threshold, key=threshold.get)
    ramps = values["var_charge"] + values["var_discharge"]
    total = np.sqrt(threshold[edge] + ramps)
    figures = {f"crossing_noise_{kind}_uv": np.sqrt(crossing_variance(*spectra[kind], values[f"decide_{kind}"])) * 1e6
               for kind in ("high", "low")}
    figures |= {"threshold_rising_ns": np.sqrt(threshold["rising"]) * 1e9,
                "threshold_falling_ns": np.sqrt(threshold["falling"]) * 1e9,
                "ramps_ns": np.sqrt(ramps) * 1e9, "period_rms_ns": total * 1e9,
                "period_rms_pct": 100 * total / period}
    return figures


# the last periods before run falls, well after the bias and the first charge have settled
CORE_PERIODS = 3


def channel_periods(time, traces, threshold, periods):
    """Mean period of each channel over its last periods before its run falls."""
    means = {}
    for channel in CHANNELS:
        rising = counted_edges(time, traces[f"v(osc_{channel})"], traces[f"v(run_{channel})"], threshold, periods)
        means[channel] = (rising[-1] - rising[0]) / periods
    return means


def core(folder):
    names = ["v(vdda)", "v(osc_ref)", "v(osc_sense)", "v(run_ref)", "v(run_sense)"]
    time, traces = read_raw(folder / "core.raw", names)
    threshold = float(np.median(traces["v(vdda)"])) / 2
    periods = channel_periods(time, traces, threshold, CORE_PERIODS)
    ratio = periods["sense"] / periods["ref"]
    return {"period_ref_us": periods["ref"] * 1e6, "period_sense_us": periods["sense"] * 1e6,
            "period_ratio_error_pct": abs(ratio - 1) * 100}


BENCHES = {"convert": convert, "mismatch": mismatch, "supply": supply, "startup": startup, "current": current,
           "offset": offset, "core": core, "jitter": jitter, "drift": drift}


def print_figures(figures):
    """The figures as the name = number lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: python3 -m tapir.post {{{'|'.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except WaveformError as error:
        sys.exit(f"{arguments[0]}: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
