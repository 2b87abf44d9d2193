"""Drift bench figures from a steady and a moving synthetic copy run in the sequencer's order."""

import numpy as np
import pytest

from tapir.post import HALF_CYCLE, drift
from tapir.waveform import WaveformError
from test_waveform import write_ngspice_raw

VDDA = 1.2
RAMP = 1e-9
T_EN = 1e-6
RUN_DELAY = 0.25e-6
CHARGE = {"ref": 5.0e-6, "sense": 5.2e-6}
PERIOD = {"ref": 5.08e-6, "sense": 5.07e-6}
# (channel, counted periods) of each window, in order
WINDOWS = [("ref", 2), ("sense", 4), ("ref", 2)]


def copy_edges(scale, extra_edge=False):
    """Run pulses and rising edges of one copy, whose periods are scaled by scale(channel, time).

    Every window has one edge before its counted ones. extra_edge puts one more in the sense
    window, as a switch time too late would.
    """
    start = T_EN
    plan = {"ref": [], "sense": []}
    for channel, periods in WINDOWS:
        edges = [start + CHARGE[channel]]
        count = periods + 1 + (1 if extra_edge and channel == "sense" else 0)
        for _ in range(count):
            edges.append(edges[-1] + PERIOD[channel] * scale(channel, edges[-1]))
        stop = edges[-1] + RUN_DELAY
        plan[channel].append((start, stop, np.array(edges)))
        start = stop
    return plan


def steady(channel, moment):
    return 1.0


def span(plan):
    """First and last counted edge of a copy."""
    return plan["ref"][0][2][1], plan["ref"][-1][2][-1]


def copy_traces(plan, vdda):
    traces = {"vdda": vdda}
    for channel, windows in plan.items():
        run, osc = [(0.0, 0.0)], [(0.0, 0.0)]
        for start, stop, edges in windows:
            run += [(start, 0.0), (start + RAMP, VDDA), (stop, VDDA), (stop + RAMP, 0.0)]
            for edge in edges:
                fall = edge + PERIOD[channel] / 2
                if fall < stop:
                    osc += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDDA), (fall - RAMP / 2, VDDA),
                            (fall + RAMP / 2, 0.0)]
                else:
                    osc += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDDA), (stop, VDDA), (stop + RAMP, 0.0)]
        traces[f"run_{channel}"] = run
        traces[f"osc_{channel}"] = osc
    return traces


def write_bench(folder, plans, supplies):
    end = max(windows[-1][1] for plan in plans.values() for windows in plan.values()) + 0.1e-6
    corners = {}
    for copy, plan in plans.items():
        corners[copy] = copy_traces(plan, supplies[copy])
    grid = [np.arange(0.0, end, 10e-9), [end]]
    for traces in corners.values():
        for name, trace in traces.items():
            grid.append([moment for moment, _ in trace])
    time = np.unique(np.concatenate(grid))
    time = time[time <= end]
    columns = {"time": time}
    for copy, traces in corners.items():
        for name, trace in traces.items():
            moments, levels = zip(*(trace + [(end, trace[-1][1])]))
            columns[f"v({name}_{copy})"] = np.interp(time, moments, levels)
    write_ngspice_raw(folder / "drift.raw", columns)


def known(plan):
    """Edge-time ratio and count ratio of one copy from its counted edges."""
    duration = {"ref": 0.0, "sense": 0.0}
    count = {"ref": 0, "sense": 0}
    for channel, windows in plan.items():
        for _, _, edges in windows:
            counted = edges[1:]
            duration[channel] += counted[-1] - counted[0]
            count[channel] += int(np.floor(counted[-1] / HALF_CYCLE) - np.floor(counted[0] / HALF_CYCLE))
    return duration["sense"] / duration["ref"], count["sense"] / count["ref"]


def bench(tmp_path, case="drift", rate=-0.0073 / 100e-6, step=-0.0037, moved_mv=None, step_at_sense=True,
          extra_edge=False):
    """A steady copy and a moving one, whose periods drift linearly in time or step at the sense window."""
    plans = {"steady": copy_edges(steady)}
    first, last = span(plans["steady"])
    if case == "drift":
        plans["moving"] = copy_edges(lambda channel, moment: 1 + rate * max(0.0, moment - first), extra_edge)
        supply = [(0.0, VDDA), (first, VDDA), (last, VDDA + (moved_mv or -10.0) * 1e-3)]
    else:
        sense_on = plans["steady"]["sense"][0][0] if step_at_sense else plans["steady"]["ref"][1][0]
        plans["moving"] = copy_edges(lambda channel, moment: 1 + step * (moment > sense_on), extra_edge)
        supply = [(0.0, VDDA), (sense_on, VDDA), (sense_on + 10e-9, VDDA + (moved_mv or -5.0) * 1e-3)]
    write_bench(tmp_path, plans, {"steady": [(0.0, VDDA)], "moving": supply})
    return plans


def change(plans, which):
    return (known(plans["moving"])[which] / known(plans["steady"])[which] - 1) * 100


@pytest.fixture()
def drifting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_STEPPED", "0.0")


@pytest.fixture()
def stepped(monkeypatch):
    monkeypatch.setenv("SIGNOFF_STEPPED", "1")


@pytest.mark.parametrize("rate", [-0.0073 / 100e-6, 0.0073 / 100e-6])
def test_drift_against_the_steady_copy(tmp_path, drifting, rate):
    plans = bench(tmp_path, rate=rate)
    figures = drift(tmp_path)
    assert figures["ratio_steady"] == pytest.approx(known(plans["steady"])[0], rel=1e-9)
    assert figures["ratio_moving"] == pytest.approx(known(plans["moving"])[0], rel=1e-9)
    assert figures["ratio_shift_pct"] == pytest.approx(change(plans, 0), abs=1e-7)
    assert figures["ratio_change_pct"] == pytest.approx(abs(change(plans, 0)), abs=1e-7)
    assert figures["count_change_pct"] == pytest.approx(change(plans, 1), abs=1e-9)
    assert figures["drift_mv"] == pytest.approx(-10.0, abs=0.3)
    assert "step_ratio_change_pct" not in figures


def test_step_against_the_steady_copy(tmp_path, stepped):
    plans = bench(tmp_path, case="step")
    figures = drift(tmp_path)
    assert figures["step_ratio_change_pct"] == pytest.approx(change(plans, 0), abs=1e-7)
    assert figures["step_count_change_pct"] == pytest.approx(change(plans, 1), abs=1e-9)
    assert figures["step_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert "ratio_change_pct" not in figures


def test_step_moves_the_ratio_by_half_its_sense_share(tmp_path, stepped):
    # the step lengthens the sense window and only the second reference window, which is half of
    # the reference count
    bench(tmp_path, case="step", step=0.004)
    assert drift(tmp_path)["step_ratio_change_pct"] == pytest.approx(0.2, abs=0.01)


def test_linear_drift_nearly_cancels(tmp_path, drifting):
    bench(tmp_path)
    figures = drift(tmp_path)
    # the first reference window alone against the sense window sees about 0.19% of the drift
    assert abs(figures["first_window_change_pct"]) > 0.15
    assert figures["ratio_change_pct"] < 0.02


def test_extra_edge_in_a_window_fails(tmp_path, drifting):
    bench(tmp_path, extra_edge=True)
    with pytest.raises(WaveformError, match="expected"):
        drift(tmp_path)


def test_drift_short_of_the_counted_windows_fails(tmp_path, drifting):
    bench(tmp_path, moved_mv=-5.0)
    with pytest.raises(WaveformError, match="drift was expected"):
        drift(tmp_path)


def test_step_outside_the_sense_window_fails(tmp_path, stepped):
    bench(tmp_path, case="step", step_at_sense=False)
    with pytest.raises(WaveformError, match="step was expected"):
        drift(tmp_path)


def test_case_of_the_other_run_fails(tmp_path, stepped):
    bench(tmp_path)
    with pytest.raises(WaveformError):
        drift(tmp_path)


@pytest.mark.parametrize("value", [None, "2", "yes"])
def test_missing_or_garbled_case_fails(tmp_path, monkeypatch, value):
    bench(tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_STEPPED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_STEPPED", value)
    with pytest.raises(WaveformError, match="stepped"):
        drift(tmp_path)


def test_missing_raw_fails(tmp_path, drifting):
    with pytest.raises(WaveformError):
        drift(tmp_path)
