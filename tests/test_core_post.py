"""Channel periods of the core bench from synthetic square waves."""

import numpy as np
import pytest

from tapir.post import channel_periods
from tapir.waveform import WaveformError

VDDA = 1.2
STEP = 1e-9


def square(time, start, end, period):
    """An oscillator that runs between start and end, high for the first half of each period."""
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (time < end) & (phase < 0.5), VDDA, 0.0)


def pulse(time, start, end):
    return np.where((time >= start) & (time < end), VDDA, 0.0)


def traces(ref_period, sense_period, sense_end=50e-6):
    time = np.arange(0, 52e-6, STEP)
    return time, {
        "v(run_ref)": pulse(time, 1e-6, 27e-6),
        "v(run_sense)": pulse(time, 27e-6, sense_end),
        "v(osc_ref)": square(time, 1.5e-6, 27e-6, ref_period),
        "v(osc_sense)": square(time, 27.5e-6, sense_end, sense_period),
    }


@pytest.mark.parametrize("ref, sense", [(5.0e-6, 5.01e-6), (5.01e-6, 5.0e-6)])
def test_periods_of_both_channels(ref, sense):
    time, signals = traces(ref, sense)
    periods = channel_periods(time, signals, VDDA / 2, 3)
    assert periods["ref"] == pytest.approx(ref, abs=2 * STEP)
    assert periods["sense"] == pytest.approx(sense, abs=2 * STEP)


def test_too_few_periods_fail():
    time, signals = traces(5.0e-6, 5.0e-6, sense_end=40e-6)
    with pytest.raises(WaveformError):
        channel_periods(time, signals, VDDA / 2, 3)
