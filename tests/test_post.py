"""Bench figures from synthetic waveforms with known answers."""

import numpy as np
import pytest

from tapir.post import (BIAS_AVERAGE, KICK_RECOVERY, ONE_PERIOD_SETTLE_REF, bias_settling, duties, gaps,
                        kick_windows, path_events, running_ratio, settled_from, sliding_mean, wake_time)
from tapir.waveform import WaveformError

VDDA = 1.2
EDGE = 0.2e-9


def gate(time, on_intervals, active_high):
    """A gate that is at its on rail inside each interval, with straight edges of EDGE."""
    on = np.zeros_like(time)
    for start, end in on_intervals:
        on = np.maximum(on, np.clip((time - start) / EDGE, 0, 1) * np.clip((end - time) / EDGE, 0, 1))
    return VDDA * on if active_high else VDDA * (1 - on)


def path_gates(time, charge, discharge):
    return {
        "chg_p": gate(time, charge, False), "chg_n": gate(time, charge, True),
        "dis_p": gate(time, discharge, False), "dis_n": gate(time, discharge, True),
    }


def smallest_gap(charge, discharge):
    time = np.linspace(0, 4e-6, 400001)
    return min(gaps(path_events(time, path_gates(time, charge, discharge), VDDA)))


def test_gap_recovered_on_both_edges():
    charge = [(0.5e-6, 1.0e-6), (2.005e-6, 3.0e-6)]
    discharge = [(1.003e-6, 2.0e-6)]
    assert smallest_gap(charge, discharge) == pytest.approx(3e-9, abs=0.15e-9)


def test_smallest_gap_in_either_order():
    first = smallest_gap([(0.5e-6, 1.0e-6), (2.005e-6, 3.0e-6)], [(1.003e-6, 2.0e-6)])
    second = smallest_gap([(0.5e-6, 1.0e-6), (2.003e-6, 3.0e-6)], [(1.005e-6, 2.0e-6)])
    assert first == pytest.approx(3e-9, abs=0.15e-9)
    assert second == pytest.approx(3e-9, abs=0.15e-9)


def test_overlap_is_negative():
    charge = [(0.5e-6, 1.002e-6)]
    discharge = [(1.0e-6, 2.0e-6)]
    assert smallest_gap(charge, discharge) == pytest.approx(-2e-9, abs=0.15e-9)


def test_one_half_alone_still_conducts():
    time = np.linspace(0, 4e-6, 400001)
    signals = path_gates(time, [(0.5e-6, 1.0e-6)], [(1.003e-6, 2.0e-6)])
    # the charge NMOS stays on 4 ns longer than its PMOS: the gap turns into an overlap of 1 ns
    signals["chg_n"] = gate(time, [(0.5e-6, 1.004e-6)], True)
    assert min(gaps(path_events(time, signals, VDDA))) == pytest.approx(-1e-9, abs=0.15e-9)


def test_duty_of_known_wave():
    period, high = 5e-6, 0.47 * 5e-6
    time = np.linspace(0, 6 * period, 600001)
    wave = np.where((time % period) < high, VDDA, 0.0)
    rising = np.arange(1, 6) * period
    shares = duties(time, wave, rising, VDDA / 2)
    assert shares == pytest.approx(np.full(4, 47.0), abs=0.05)


def test_duty_rejects_a_missing_falling_edge():
    time = np.linspace(0, 20e-6, 20001)
    wave = np.where(time < 12e-6, np.where((time % 5e-6) < 2.5e-6, VDDA, 0.0), VDDA)
    with pytest.raises(WaveformError):
        duties(time, wave, np.array([5e-6, 10e-6, 15e-6]), VDDA / 2)


def test_settled_from_finds_the_first_good_period():
    assert settled_from(np.array([7.0, 5.2, 5.04, 5.0, 5.01, 5.0, 5.0]), 0.01) == 2
    assert settled_from(np.array([5.0, 5.0, 5.2, 5.0, 5.0]), 0.01) == 3


def test_sliding_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 10001)
    moments, means = sliding_mean(time, time * 1e6, 1e-6, 8e-6, 1e-6)
    assert means == pytest.approx(moments * 1e6 + 0.5, abs=1e-6)


def test_wake_time_of_a_settling_oscillator():
    rising = 1e-6 + np.cumsum([6e-6, 5.3e-6, 5.06e-6, 5.0e-6, 5.01e-6, 5.0e-6, 5.0e-6])
    assert wake_time(rising, 1e-6, 40e-6) == pytest.approx(rising[3] - 1e-6)


def test_wake_time_without_an_oscillator_is_the_whole_window():
    assert wake_time(np.array([]), 1e-6, 37e-6) == pytest.approx(36e-6)


def test_dead_bias_takes_the_whole_window():
    time = np.linspace(0, 40e-6, 40001)
    settling, kick = bias_settling(time, np.full_like(time, 1e-3), np.array([]), 1e-6, 37e-6)
    assert settling == pytest.approx(36e-6) and kick == 0.0


def test_bias_settling_of_an_exponential():
    time = np.linspace(0, 40e-6, 40001)
    probe = 0.35 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    settling, _ = bias_settling(time, probe, np.array([]), 1e-6, 37e-6)
    # within 1% after ln(100) time constants, less the averaging window
    assert settling == pytest.approx(np.log(100) * 1e-6 - 0.25e-6, abs=0.15e-6)


def test_kick_windows_stay_at_five_microseconds():
    edges = 1e-6 + np.arange(20) * 2.6e-6
    assert kick_windows(edges, 0.0, 60e-6) == (BIAS_AVERAGE, KICK_RECOVERY)


def test_kick_windows_shrink_at_a_short_period():
    edges = 1e-6 + np.arange(30) * 1.65e-6
    average, recovery = kick_windows(edges, 0.0, 60e-6)
    assert average + recovery == pytest.approx(0.7 * 1.65e-6)
    assert recovery == pytest.approx(2 * average)


def test_bias_settling_between_fast_edges():
    # 303 kHz: an edge every 1.65 us, each kicking the current by 1.5% for about 0.15 us
    time = np.linspace(0, 40e-6, 80001)
    probe = 0.35 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    edges = 1.09e-6 + np.arange(23) * 1.65e-6
    for edge in edges:
        probe += 0.35 * 0.015 * np.exp(-(time - edge) / 0.15e-6) * (time >= edge)
    settling, _ = bias_settling(time, probe, edges, 1e-6, 37e-6)
    width = 0.7 * 1.65e-6 / 3
    # the mean over [t, t + width] of the exponential alone falls within 1% here
    expected = 1e-6 * np.log(100 * (1e-6 / width) * (1 - np.exp(-width / 1e-6)))
    assert settling == pytest.approx(expected, abs=0.1e-6)


def square(time, rising, high):
    """A wave that is high for high seconds from each rising edge."""
    wave = np.zeros_like(time)
    for edge in rising:
        wave[(time >= edge) & (time < edge + high)] = VDDA
    return wave


def mismatch_traces(time, ref_rising, sense_rising):
    return {
        "v(run_ref)": np.where((time > 1e-6) & (time < 17e-6), VDDA, 0.0),
        "v(run_sense)": np.where(time > 17e-6, VDDA, 0.0),
        "v(osc_ref)": square(time, ref_rising, 2.5e-6),
        "v(osc_sense)": square(time, sense_rising, 2.75e-6),
    }


def test_mismatch_ratio_leaves_out_the_first_reference_period():
    time = np.linspace(0, 28.5e-6, 285001)
    # the first reference period is 0.2 us longer than the settled 5 us, and sense runs at 5.5 us
    ratio = running_ratio(time, mismatch_traces(time, [5.6e-6, 10.8e-6, 15.8e-6], [21.5e-6, 27.0e-6]), "",
                          VDDA / 2, settle_ref=ONE_PERIOD_SETTLE_REF, least=1)
    assert ratio == pytest.approx(1.1, rel=1e-4)


def test_mismatch_ratio_needs_a_settled_period_of_each():
    time = np.linspace(0, 28.5e-6, 285001)
    with pytest.raises(WaveformError):
        running_ratio(time, mismatch_traces(time, [5.6e-6, 10.8e-6, 15.8e-6], [21.5e-6]), "", VDDA / 2,
                      settle_ref=ONE_PERIOD_SETTLE_REF, least=1)
    with pytest.raises(WaveformError):
        running_ratio(time, mismatch_traces(time, [5.6e-6, 10.8e-6], [21.5e-6, 27.0e-6]), "", VDDA / 2,
                      settle_ref=ONE_PERIOD_SETTLE_REF, least=1)


def test_ratio_by_default_takes_two_periods_after_12_us():
    time = np.linspace(0, 28.5e-6, 285001)
    traces = mismatch_traces(time, [5.6e-6, 10.8e-6, 15.8e-6], [21.5e-6, 27.0e-6])
    with pytest.raises(WaveformError):
        running_ratio(time, traces, "", VDDA / 2)
