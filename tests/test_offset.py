"""Offset bench figures from synthetic channels with known turns."""

import math

import numpy as np
import pytest

from tapir.agreement import edge_delays
from tapir.post import load_name, loop_delays, offset, path_events, turn_figures, turns
from tapir.waveform import WaveformError
from test_post import VDDA, gate
from test_waveform import write_ngspice_raw

VH, VL = 0.78, 0.40
DUMP_TIME = 5e-9
STEP = 0.25e-9
CR = 13e-12
LOADS = {"low": 10e-12, "high": 16e-12}
PAD = 0.28e-12
LEAD = 100.0
CURRENT = {"up": 2.0e-6, "down": 2.1e-6}
PARASITIC = {"up": 0.15e-12, "down": 0.2e-12}
CHANNELS = {
    "low": ("sense_low", "xsensor_low.plate", "xdut_low.xcore.x_sense"),
    "high": ("sense_high", "xsensor_high.plate", "xdut_high.xcore.x_sense"),
}


def crossing_time(function, level, start, end):
    """Moment a rising or falling function passes level, by bisection."""
    sign = math.copysign(1, function(end) - function(start))
    for _ in range(200):
        middle = (start + end) / 2
        if sign * (function(middle) - level) < 0:
            start = middle
        else:
            end = middle
    return (start + end) / 2


def synthetic_channel(time, load, delays, gaps, steps, lead=0.0, count=7):
    """Capacitor and node voltages and path gates of a channel that starts charging at 0.2 us.

    At each turn the capacitor moves by steps[kind] along its new ramp, settling with DUMP_TIME.
    Returns the traces and the moments of every threshold crossing.
    """
    slope = {direction: CURRENT[direction] / (load + PARASITIC[direction]) for direction in CURRENT}
    capacitor = np.zeros_like(time)
    node = np.zeros_like(time)
    paths = {"charge": [], "discharge": []}
    start, level0, direction, jump = 0.2e-6, 0.0, "up", 0.0
    found = []
    for _ in range(count):
        sign = 1 if direction == "up" else -1
        drop = sign * CURRENT[direction] * lead

        def ramp(moment, start=start, level0=level0, sign=sign, jump=jump, rate=slope[direction]):
            return level0 + sign * rate * (moment - start) + sign * jump * (1 - math.exp(-(moment - start) / DUMP_TIME))

        kind = "high" if direction == "up" else "low"
        threshold = VH if direction == "up" else VL
        cross = crossing_time(lambda moment: ramp(moment) + drop, threshold, start, start + 20e-6)
        stop = cross + delays[kind]
        inside = (time >= start) & (time < stop)
        capacitor[inside] = [ramp(moment) for moment in time[inside]]
        node[inside] = capacitor[inside] + drop
        held = ramp(stop)
        resume = stop + gaps[kind]
        gap = (time >= stop) & (time < resume)
        capacitor[gap] = node[gap] = held
        paths["charge" if direction == "up" else "discharge"].append((start, stop))
        found.append((kind, cross, stop, resume))
        start, level0, jump = resume, held, steps[kind]
        direction = "down" if direction == "up" else "up"
    rest = time >= start
    capacitor[rest] = node[rest] = level0
    gates = {"chg_p": gate(time, paths["charge"], False), "chg_n": gate(time, paths["charge"], True),
             "dis_p": gate(time, paths["discharge"], False), "dis_n": gate(time, paths["discharge"], True)}
    return capacitor, node, gates, found


DELAYS = {"low": {"high": 55e-9, "low": 45e-9}, "high": {"high": 60e-9, "low": 50e-9}}
GAPS = {"high": 3.8e-9, "low": 3.4e-9}
STEPS = {"high": 12e-3, "low": 15e-3}


def test_turns_of_a_known_channel():
    time = np.arange(0, 20e-6, STEP)
    capacitor, node, gates, _ = synthetic_channel(time, CR, DELAYS["high"], GAPS, STEPS)
    found = turns(path_events(time, gates, VDDA))
    assert [kind for kind, _, _ in found[:4]] == ["high", "low", "high", "low"]
    slopes = [(capacitor[np.searchsorted(time, on) + 2000] - capacitor[np.searchsorted(time, on) + 1000]) / (1000 * STEP)
              for _, _, on in found]
    measured = turn_figures(time, node, capacitor, found, slopes[:-1], (VH, VL))
    for turn in measured:
        assert turn["delay"] == pytest.approx(DELAYS["high"][turn["kind"]], abs=0.2e-9)
        assert turn["gap"] == pytest.approx(GAPS[turn["kind"]], abs=0.2e-9)
        assert turn["step"] == pytest.approx(STEPS[turn["kind"]], abs=0.05e-3)


def test_turns_ignore_a_kick_across_the_threshold_before_the_path_turns():
    time = np.arange(0, 20e-6, STEP)
    capacitor, node, gates, found_moments = synthetic_channel(time, CR, DELAYS["high"], GAPS, STEPS)
    # 10 mV against the ramp for 1 ns, 2 ns before each path turns off: more than the overshoot
    kicked = node.copy()
    for kind, _, stop, _ in found_moments:
        window = (time >= stop - 2e-9) & (time < stop - 1e-9)
        kicked[window] -= 10e-3 if kind == "high" else -10e-3
    found = turns(path_events(time, gates, VDDA))
    slopes = [(capacitor[np.searchsorted(time, on) + 2000] - capacitor[np.searchsorted(time, on) + 1000]) / (1000 * STEP)
              for _, _, on in found]
    for turn in turn_figures(time, kicked, capacitor, found, slopes[:-1], (VH, VL)):
        assert turn["delay"] == pytest.approx(DELAYS["high"][turn["kind"]], abs=0.2e-9)
    delays = loop_delays(time, kicked, gates, VDDA, (VH, VL))
    assert delays["high"] == pytest.approx(DELAYS["high"]["high"], abs=0.2e-9)
    assert delays["low"] == pytest.approx(DELAYS["high"]["low"], abs=0.2e-9)


def test_overlapping_paths_are_refused():
    with pytest.raises(WaveformError):
        turns([(1e-6, "charge", True), (2e-6, "discharge", True), (2.1e-6, "charge", False)])


def write_bench(folder, values, pad=0.0, delays=DELAYS):
    """Both channels behind the lead, each on its sensor and a pad of pad farads."""
    time = np.arange(0, 34e-6, STEP)
    columns = {"time": time, "v(vdda)": np.full_like(time, VDDA)}
    for name, (node_name, capacitor_name, channel) in CHANNELS.items():
        capacitor, node, gates, _ = synthetic_channel(time, LOADS[name] + pad, delays[name], GAPS, STEPS, LEAD)
        columns[f"v({node_name})"] = node
        columns[f"v({capacitor_name})"] = capacitor
        columns.update({f"v({channel}.{gate_name})": trace for gate_name, trace in gates.items()})
    write_ngspice_raw(folder / "offset.raw", columns)
    (folder / "offset.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


BENCH_VALUES = {"vh": VH, "vl": VL, "cr": CR, "c_low": LOADS["low"], "c_high": LOADS["high"], "c_pad": 0.0}


def test_offset_figures_of_two_known_channels(tmp_path):
    write_bench(tmp_path, BENCH_VALUES)
    figures = offset(tmp_path)
    assert figures["load_low_pf"] == pytest.approx(10.0)
    assert figures["load_high_pf"] == pytest.approx(16.0)
    assert figures["c_pad_ff"] == 0.0
    assert figures["ip_ua"] == pytest.approx(2.0, abs=0.005)
    assert figures["in_ua"] == pytest.approx(2.1, abs=0.005)
    assert figures["cp_up_ff"] == pytest.approx(150, abs=5)
    assert figures["cp_down_ff"] == pytest.approx(200, abs=5)
    assert figures["slope_up_16p_mv_ns"] == pytest.approx(2.0e-6 / 16.15e-12 * 1e-6, rel=1e-3)
    assert figures["slope_down_10p_mv_ns"] == pytest.approx(2.1e-6 / 10.2e-12 * 1e-6, rel=1e-3)
    for end, name in (("low", "10p"), ("high", "16p")):
        assert figures[f"td_rise_{name}_ns"] == pytest.approx(DELAYS[end]["high"] * 1e9, abs=0.2)
        assert figures[f"td_fall_{name}_ns"] == pytest.approx(DELAYS[end]["low"] * 1e9, abs=0.2)
        assert figures[f"gap_high_{name}_ns"] == pytest.approx(3.8, abs=0.2)
        assert figures[f"gap_low_{name}_ns"] == pytest.approx(3.4, abs=0.2)
        # the lead's 0.4 mV reversal at each turn stays out of the sensor's step
        assert figures[f"step_high_{name}_mv"] == pytest.approx(12, abs=0.05)
        assert figures[f"step_low_{name}_mv"] == pytest.approx(15, abs=0.05)
    assert figures["dump_high_16p_fc"] == pytest.approx(12e-3 * 16.2e-12 * 1e15, rel=0.01)
    assert figures["dump_low_10p_fc"] == pytest.approx(15e-3 * 10.15e-12 * 1e15, rel=0.01)


def write_edges(folder, delays):
    """The edge-time deck's two channels, Cr on the reference channel and 12 pF on the sense one."""
    time = np.arange(0, 30e-6, STEP)
    columns = {"time": time, "v(vdda)": np.full_like(time, VDDA)}
    for name, node_name, channel, load in (("cr", "xdut_cr.cref", "xdut_cr.xcore.x_ref", CR),
                                            ("cs", "sense", "xdut_cs.xcore.x_sense", 12e-12)):
        _, node, gates, _ = synthetic_channel(time, load, delays[name], GAPS, STEPS, LEAD if name == "cs" else 0.0)
        columns[f"v({node_name})"] = node
        columns.update({f"v({channel}.{gate_name})": trace for gate_name, trace in gates.items()})
    write_ngspice_raw(folder / "agreement.raw", columns)


@pytest.mark.parametrize("order", [("cr", "cs"), ("cs", "cr")])
def test_worst_delays_come_from_either_channel(tmp_path, order):
    slow, fast = order
    write_edges(tmp_path, {slow: {"high": 60e-9, "low": 45e-9}, fast: {"high": 55e-9, "low": 50e-9}})
    figures = edge_delays(tmp_path, (VH, VL))
    assert figures[f"td_rise_{slow}_ns"] == pytest.approx(60, abs=0.2)
    assert figures[f"td_fall_{fast}_ns"] == pytest.approx(50, abs=0.2)
    assert figures["td_rise_ns"] == pytest.approx(60, abs=0.2)
    assert figures["td_fall_ns"] == pytest.approx(50, abs=0.2)


def test_edge_delays_need_their_gates(tmp_path):
    write_edges(tmp_path, {"cr": DELAYS["low"], "cs": DELAYS["high"]})
    time = np.arange(0, 30e-6, STEP)
    write_ngspice_raw(tmp_path / "agreement.raw", {"time": time, "v(vdda)": np.full_like(time, VDDA)})
    with pytest.raises(WaveformError):
        edge_delays(tmp_path, (VH, VL))


def test_the_pad_is_kept_out_of_cp(tmp_path):
    write_bench(tmp_path, {**BENCH_VALUES, "c_pad": PAD}, pad=PAD)
    figures = offset(tmp_path)
    assert figures["c_pad_ff"] == pytest.approx(280)
    assert figures["cp_up_ff"] == pytest.approx(150, abs=5)
    assert figures["cp_down_ff"] == pytest.approx(200, abs=5)
    assert figures["ip_ua"] == pytest.approx(2.0, abs=0.005)
    # the dump is the step on the whole node, pad included
    assert figures["dump_high_10p_fc"] == pytest.approx(12e-3 * 10.48e-12 * 1e15, rel=0.01)


def test_an_unread_pad_lands_in_cp(tmp_path):
    write_bench(tmp_path, BENCH_VALUES, pad=PAD)
    figures = offset(tmp_path)
    assert figures["cp_up_ff"] == pytest.approx(430, abs=5)


def test_offset_refuses_a_negative_pad(tmp_path):
    write_bench(tmp_path, {**BENCH_VALUES, "c_pad": -0.1e-12})
    with pytest.raises(WaveformError):
        offset(tmp_path)


@pytest.mark.parametrize("loads", [(16e-12, 10e-12), (10e-12, 10.0002e-12), (10.5e-12, 16e-12)])
def test_offset_refuses_loads_out_of_order_or_unnamed(tmp_path, loads):
    write_bench(tmp_path, {**BENCH_VALUES, "c_low": loads[0], "c_high": loads[1]})
    with pytest.raises(WaveformError):
        offset(tmp_path)


def test_load_names():
    assert load_name(10e-12) == "10p"
    assert load_name(16.0000001e-12) == "16p"
    with pytest.raises(WaveformError):
        load_name(12.5e-12)


def test_offset_refuses_swapped_thresholds(tmp_path):
    write_bench(tmp_path, {**BENCH_VALUES, "vh": VL, "vl": VH})
    with pytest.raises(WaveformError):
        offset(tmp_path)


@pytest.mark.parametrize("missing", ["cr", "c_low", "c_pad"])
def test_offset_refuses_a_missing_value(tmp_path, missing):
    write_bench(tmp_path, {name: value for name, value in BENCH_VALUES.items() if name != missing})
    with pytest.raises(WaveformError):
        offset(tmp_path)


def test_offset_refuses_a_truncated_raw_file(tmp_path):
    write_bench(tmp_path, BENCH_VALUES)
    raw = tmp_path / "offset.raw"
    raw.write_bytes(raw.read_bytes()[:-5000])
    with pytest.raises(WaveformError):
        offset(tmp_path)


def test_offset_needs_whole_ramps(tmp_path):
    write_bench(tmp_path, BENCH_VALUES)
    (tmp_path / "offset.raw").unlink()
    time = np.arange(0, 6e-6, STEP)
    columns = {"time": time, "v(vdda)": np.full_like(time, VDDA)}
    for name, (node_name, capacitor_name, channel) in CHANNELS.items():
        capacitor, node, gates, _ = synthetic_channel(time, CR, DELAYS[name], GAPS, STEPS, count=2)
        columns.update({f"v({node_name})": node, f"v({capacitor_name})": capacitor})
        columns.update({f"v({channel}.{gate_name})": trace for gate_name, trace in gates.items()})
    write_ngspice_raw(tmp_path / "offset.raw", columns)
    with pytest.raises(WaveformError):
        offset(tmp_path)
