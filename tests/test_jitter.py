"""Jitter estimate from the trigger's input-referred spectra."""

import numpy as np
import pytest

from tapir.post import jitter
from tapir.waveform import WaveformError

PERIOD = 5e-6
SLOPE_RISE = 0.15e6
SLOPE_FALL = 0.1e6
DECIDE = 50e-9


def write_case(folder, density, decide=DECIDE, period=PERIOD):
    # 20 points a decade, as the jitter deck's noise analysis writes them
    frequency = np.logspace(3, 9, 121)
    for kind in ("high", "low"):
        np.savetxt(folder / f"jitter_{kind}.txt", np.column_stack([frequency, np.full_like(frequency, density)]))
    folder.joinpath("jitter.txt").write_text(
        f"period_s = {period}\nslope_rise = {SLOPE_RISE}\nslope_fall = {SLOPE_FALL}\n"
        f"decide_high = {decide}\ndecide_low = {decide}\nvar_charge = 1e-18\nvar_discharge = 1e-18\n")


def white_threshold_ns(density, period, decide=DECIDE):
    """Rising-edge threshold jitter for white noise, worked by hand.

    A box-car over the decision time passes white noise in a bandwidth of 1 / (2 decide), and two
    samples a lag T apart correlate by 1 - T / decide where the boxes overlap. The VH sample at the
    period's start counts through the falling ramp, the one at its end through the rising ramp,
    and the VL sample in the middle through both.
    """
    variance = density ** 2 / (2 * decide)
    correlation = max(0.0, 1 - period / decide)
    ends = (1 / SLOPE_FALL ** 2 + 1 / SLOPE_RISE ** 2 + 2 * correlation / (SLOPE_FALL * SLOPE_RISE)) * variance
    middle = (1 / SLOPE_RISE + 1 / SLOPE_FALL) ** 2 * variance
    return np.sqrt(ends + middle) * 1e9


@pytest.mark.parametrize("period", [PERIOD, 2 * DECIDE, DECIDE / 2, DECIDE / 4])
def test_white_noise_at_several_periods(tmp_path, period):
    density = 100e-9
    write_case(tmp_path, density, period=period)
    figures = jitter(tmp_path)
    crossing = density * np.sqrt(1 / (2 * DECIDE))
    assert figures["crossing_noise_high_uv"] == pytest.approx(crossing * 1e6, rel=0.01)
    # both edges give the same figure, since the slopes only swap roles
    assert figures["threshold_rising_ns"] == pytest.approx(white_threshold_ns(density, period), rel=0.01)
    assert figures["threshold_falling_ns"] == pytest.approx(figures["threshold_rising_ns"], rel=1e-3)
    total = np.sqrt((white_threshold_ns(density, period) * 1e-9) ** 2 + 2e-18)
    assert figures["period_rms_pct"] == pytest.approx(100 * total / period, rel=0.01)


def test_correlation_term_matters_where_the_boxes_overlap(tmp_path):
    # at T = decide / 4 the two VH samples correlate by 0.75, which moves the figure by a fifth
    write_case(tmp_path, 100e-9, period=DECIDE / 4)
    with_term = white_threshold_ns(100e-9, DECIDE / 4)
    without_term = white_threshold_ns(100e-9, 10 * DECIDE)
    assert abs(with_term / without_term - 1) > 0.1
    assert jitter(tmp_path)["threshold_rising_ns"] == pytest.approx(with_term, rel=0.01)


def test_zero_density_fails(tmp_path):
    write_case(tmp_path, 0.0)
    with pytest.raises(WaveformError):
        jitter(tmp_path)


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
