"""Jitter estimate from the trigger's input-referred spectra."""

import numpy as np
import pytest

from tapir.post import jitter
from tapir.waveform import WaveformError

PERIOD = 5e-6
SLOPE = 0.15e6
DECIDE = 50e-9


def write_case(folder, density, decide=DECIDE):
    frequency = np.logspace(3, 9, 121)
    for kind in ("high", "low"):
        np.savetxt(folder / f"jitter_{kind}.txt", np.column_stack([frequency, np.full_like(frequency, density)]))
    folder.joinpath("jitter.txt").write_text(
        f"period_s = {PERIOD}\nslope_rise = {SLOPE}\nslope_fall = {SLOPE}\n"
        f"decide_high = {decide}\ndecide_low = {decide}\nvar_charge = 1e-18\nvar_discharge = 1e-18\n")


def test_white_noise_through_the_crossing(tmp_path):
    density = 100e-9
    write_case(tmp_path, density)
    figures = jitter(tmp_path)
    # a box-car over the decision time passes white noise in a bandwidth of 1 / (2 decide)
    crossing = density * np.sqrt(1 / (2 * DECIDE))
    assert figures["crossing_noise_high_uv"] == pytest.approx(crossing * 1e6, rel=0.02)
    # ends once each and the middle sample twice, all uncorrelated at this bandwidth
    threshold = np.sqrt(2 * crossing ** 2 + 4 * crossing ** 2) / SLOPE
    assert figures["threshold_rising_ns"] == pytest.approx(threshold * 1e9, rel=0.02)
    total = np.sqrt(threshold ** 2 + 2e-18)
    assert figures["period_rms_pct"] == pytest.approx(100 * total / PERIOD, rel=0.02)


def test_a_longer_decision_sees_less_noise(tmp_path):
    write_case(tmp_path, 100e-9, decide=50e-9)
    short = jitter(tmp_path)["period_rms_ns"]
    write_case(tmp_path, 100e-9, decide=200e-9)
    assert jitter(tmp_path)["period_rms_ns"] < short


def test_missing_spectrum_fails(tmp_path):
    write_case(tmp_path, 100e-9)
    (tmp_path / "jitter_low.txt").unlink()
    with pytest.raises(WaveformError):
        jitter(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_case(tmp_path, 100e-9)
    tmp_path.joinpath("jitter.txt").write_text(f"period_s = {PERIOD}\n")
    with pytest.raises(WaveformError):
        jitter(tmp_path)
