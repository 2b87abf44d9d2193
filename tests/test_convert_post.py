"""Convert bench figures from a synthetic conversion written as ngspice writes its raw file."""

import numpy as np
import pytest

from tapir.post import convert
from tapir.waveform import WaveformError
from test_waveform import write_ngspice_raw

VDDA = 1.2
RAMP = 1e-9
GATE_EDGE = 0.2e-9
PERIODS = 8
CR, CS = 13.0e-12, 13.4e-12
WAKE = 20e-6
RUN_DELAY = 0.2e-6
TURN_DELAY = 50e-9
GAP_AFTER_HIGH, GAP_AFTER_LOW = 4.4e-9, 5.0e-9
COUNT_BITS = 21


def settling_edges(first, period, excess, count):
    """Rising edges from first on, each period excess * 0.5**k longer than the settled one."""
    edges = [first]
    for number in range(count - 1):
        edges.append(edges[-1] + period * (1 + excess * 0.5 ** number))
    return np.array(edges)


def conversion(ref_second_window=True):
    """Edges and run pulses of one conversion at n = 8 in the sequencer's order.

    The reference wakes at 3.1 us with a long first period that settles by halves, and is
    counted over the four periods that end its first window. The sense channel's first edge
    comes 6 us after its start (the charge from 0 V), its first period is long too, and its
    count starts at its second edge. The second reference window starts from 0 V as well and
    settles 0.2% slower than the first.
    """
    plan = {"ref": [], "sense": []}
    en = 3.1e-6
    ref = settling_edges(en + 3.2e-6, 5.0e-6, 0.08, 9)
    assert ref[3] < en + WAKE < ref[4]
    plan["ref"].append({"on": en, "edges": ref, "counted": ref[4:], "duty": (0.53, 0.504)})
    start = ref[-1] + RUN_DELAY
    sense = settling_edges(start + 6.0e-6, 5.2e-6, 0.03, PERIODS + 2)
    plan["sense"].append({"on": start, "edges": sense, "counted": sense[1:], "duty": (0.47, 0.497)})
    end = sense[-1] + RUN_DELAY
    if ref_second_window:
        again = settling_edges(end + 3.4e-6, 5.01e-6, 0.05, PERIODS // 2 + 2)
        plan["ref"].append({"on": end, "edges": again, "counted": again[1:], "duty": (0.53, 0.504)})
        end = again[-1] + RUN_DELAY
    return plan, end


def piecewise(grid, corners):
    moments, levels = zip(*corners)
    return np.interp(grid, moments, levels)


def channel_traces(windows, stop_of):
    """Oscillator, run and path-gate corners of one channel over its windows."""
    corners = {name: [(0.0, 0.0)] for name in ("osc", "run", "chg_n", "dis_n")}
    for window in windows:
        on, off = window["on"], stop_of(window)
        corners["run"] += [(on, 0.0), (on + RAMP, VDDA), (off, VDDA), (off + RAMP, 0.0)]
        charge_from = on
        edges = window["edges"]
        for number, edge in enumerate(edges):
            # unsettled periods, those before the counted ones, have another duty
            counted = edge >= window["counted"][0]
            share = window["duty"][1] if counted else window["duty"][0]
            fall = edge + share * (edges[number + 1] - edge) if number + 1 < len(edges) else off
            corners["osc"] += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDDA)]
            if fall < off:
                corners["osc"] += [(fall - RAMP / 2, VDDA), (fall + RAMP / 2, 0.0)]
            else:
                corners["osc"] += [(off, VDDA), (off + RAMP, 0.0)]
            charge_to = edge + TURN_DELAY
            discharge_from = charge_to + GAP_AFTER_HIGH
            discharge_to = min(fall + TURN_DELAY, off)
            corners["chg_n"] += [(charge_from, 0.0), (charge_from + GATE_EDGE, VDDA), (charge_to, VDDA),
                                 (charge_to + GATE_EDGE, 0.0)]
            corners["dis_n"] += [(discharge_from, 0.0), (discharge_from + GATE_EDGE, VDDA), (discharge_to, VDDA),
                                 (discharge_to + GATE_EDGE, 0.0)]
            charge_from = discharge_to + GAP_AFTER_LOW
    return corners


def write_conversion(folder, plan, end, counts, periods=PERIODS):
    def stop_of(window):
        return window["edges"][-1] + RUN_DELAY

    done = end + 2e-6
    finish = done + 1e-6
    corners = {channel: channel_traces(plan[channel], stop_of) for channel in plan}
    grid = [np.arange(0.0, finish, 10e-9), [finish]]
    for channel in corners.values():
        for trace in channel.values():
            grid.append([moment for moment, _ in trace])
    time = np.unique(np.concatenate(grid))
    time = time[time <= finish]

    columns = {"time": time, "v(vdda)": np.full_like(time, VDDA),
               "v(done)": piecewise(time, [(0, 0), (done, 0), (done + RAMP, VDDA), (finish, VDDA)]),
               "v(error)": np.zeros_like(time)}
    for channel, traces in corners.items():
        columns[f"v(osc_{channel})"] = piecewise(time, traces["osc"] + [(finish, 0.0)])
        columns[f"v(run_{channel})"] = piecewise(time, traces["run"] + [(finish, 0.0)])
    for letter, channel in (("r", "ref"), ("s", "sense")):
        for bit in range(COUNT_BITS):
            level = VDDA if counts[channel] >> bit & 1 else 0.0
            columns[f"v(xhost.c{letter}{bit})"] = piecewise(time, [(0, 0), (done, 0), (done + RAMP, level),
                                                                  (finish, level)])
    for channel, traces in corners.items():
        charge = piecewise(time, traces["chg_n"] + [(finish, 0.0)])
        discharge = piecewise(time, traces["dis_n"] + [(finish, 0.0)])
        prefix = f"v(xdut.xcore.x_{channel}"
        columns[f"{prefix}.chg_n)"] = charge
        columns[f"{prefix}.chg_p)"] = VDDA - charge
        columns[f"{prefix}.dis_n)"] = discharge
        columns[f"{prefix}.dis_p)"] = VDDA - discharge
    write_ngspice_raw(folder / "convert.raw", columns)
    (folder / "capacitors.txt").write_text(f"cr = {CR!r}\ncs = {CS!r}\nn = {periods}\n")


def known_periods(plan, shift=0):
    """Mean counted period of each channel, with the counted edges moved by shift."""
    means = {}
    for channel, windows in plan.items():
        total = 0.0
        for window in windows:
            edges = window["edges"]
            first = len(edges) - len(window["counted"]) + shift
            total += edges[first + len(window["counted"]) - 1] - edges[first]
        means[channel] = total / PERIODS
    return means


COUNTS = {"ref": 10321, "sense": 10618}


@pytest.fixture()
def converted(tmp_path):
    plan, end = conversion()
    write_conversion(tmp_path, plan, end, COUNTS)
    return plan, convert(tmp_path)


def test_ratio_over_the_counted_windows(converted):
    plan, figures = converted
    means = known_periods(plan)
    ratio = means["sense"] / means["ref"]
    assert figures["period_ref_us"] == pytest.approx(means["ref"] * 1e6, rel=1e-9)
    assert figures["period_sense_us"] == pytest.approx(means["sense"] * 1e6, rel=1e-9)
    assert figures["ratio_error_pct"] == pytest.approx(abs(ratio / (CS / CR) - 1) * 100, abs=1e-6)


def test_case_tells_a_shift_of_one_edge():
    # one edge earlier takes in an unsettled period or the charge from 0 V in every window
    plan, _ = conversion()
    right, early = known_periods(plan), known_periods(plan, shift=-1)
    for channel in right:
        assert abs(early[channel] / right[channel] - 1) > 1e-3


def test_counts_duty_and_gap(converted):
    _, figures = converted
    assert figures["count_ref"] == COUNTS["ref"]
    assert figures["count_sense"] == COUNTS["sense"]
    assert figures["count_ratio"] == pytest.approx(COUNTS["sense"] / COUNTS["ref"], rel=1e-12)
    assert figures["count_error_pct"] == pytest.approx(abs(COUNTS["sense"] / COUNTS["ref"] / (CS / CR) - 1) * 100,
                                                       abs=1e-9)
    assert figures["duty_ref_pct"] == pytest.approx(50.4, abs=1e-4)
    assert figures["duty_sense_pct"] == pytest.approx(49.7, abs=1e-4)
    # a gate counts as on 0.3 V from its off rail, a quarter of its edge from either end
    assert figures["gap_min_ns"] == pytest.approx((GAP_AFTER_HIGH - GATE_EDGE / 2) * 1e9, abs=1e-3)


def test_one_reference_window_fails(tmp_path):
    plan, end = conversion(ref_second_window=False)
    write_conversion(tmp_path, plan, end, COUNTS)
    with pytest.raises(WaveformError, match="windows expected"):
        convert(tmp_path)


def test_n_one_takes_one_reference_window(tmp_path):
    plan, end = conversion(ref_second_window=False)
    write_conversion(tmp_path, plan, end, COUNTS, periods=1)
    figures = convert(tmp_path)
    ref, sense = plan["ref"][0]["edges"], plan["sense"][0]["edges"]
    assert figures["period_ref_us"] == pytest.approx((ref[-1] - ref[-2]) * 1e6, rel=1e-9)
    assert figures["period_sense_us"] == pytest.approx((sense[-1] - sense[-2]) * 1e6, rel=1e-9)


def test_missing_capacitor_file_fails(tmp_path):
    plan, end = conversion()
    write_conversion(tmp_path, plan, end, COUNTS)
    (tmp_path / "capacitors.txt").unlink()
    with pytest.raises(WaveformError):
        convert(tmp_path)
