"""End-point linearity of the model's ratio."""

import numpy as np
import pytest

from tapir.linearity import endpoint_deviation

CS = np.linspace(12.0, 14.0, 21)


def test_straight_line_has_no_deviation():
    deviation, _ = endpoint_deviation(CS, 0.92 + 0.077 * (CS - 12.0))
    assert deviation == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bow_peaks_at_its_middle_with_its_sign(sign):
    ratio = 0.9 + 0.08 * (CS - 12.0) + sign * 0.004 * (CS - 12.0) * (14.0 - CS)
    deviation, index = endpoint_deviation(CS, ratio)
    # 0.004 at 13 pF, where the line gives 0.98
    assert deviation == pytest.approx(sign * 0.004 / (0.98 + sign * 0.004) * 100.0, rel=1e-9)
    assert CS[index] == pytest.approx(13.0)


@pytest.mark.parametrize("bumps", [(0.002, -0.003), (-0.003, 0.002)])
def test_largest_bump_wins_whichever_comes_first(bumps):
    ratio = 1.0 + 0.1 * (CS - 12.0)
    ratio[4] += bumps[0]
    ratio[16] += bumps[1]
    deviation, index = endpoint_deviation(CS, ratio)
    worst = 16 if abs(bumps[1]) > abs(bumps[0]) else 4
    assert index == worst
    assert deviation == pytest.approx(min(bumps) / ratio[worst] * 100.0, rel=1e-9)


def test_broken_sweeps_fail():
    line = 1.0 + 0.1 * (CS - 12.0)
    with pytest.raises(ValueError):
        endpoint_deviation(CS[:2], line[:2])
    with pytest.raises(ValueError):
        endpoint_deviation(CS, np.where(CS == 13.0, np.nan, line))
    with pytest.raises(ValueError):
        endpoint_deviation(CS[::-1], line)
    with pytest.raises(ValueError):
        endpoint_deviation(CS, line[:-1])
