"""Sample sigma and its chi-square upper bound."""

import numpy as np
import pytest

from tapir.sigma import sample_values, sigma_bound


def test_bound_of_thirty_samples():
    values = np.tile([-1.0, 1.0], 15)
    sigma, bound = sigma_bound(values)
    assert sigma == pytest.approx(np.sqrt(30 / 29), rel=1e-9)
    # chi2(0.05, 29) = 17.7084
    assert bound / sigma == pytest.approx(np.sqrt(29 / 17.7084), rel=5e-4)


def test_bound_of_a_hundred_samples_scales_with_the_data():
    values = np.random.default_rng(7).normal(0.0, 0.8, 100)
    sigma, bound = sigma_bound(values)
    double_sigma, double_bound = sigma_bound(2 * values)
    # chi2(0.05, 99) = 77.0463
    assert bound / sigma == pytest.approx(np.sqrt(99 / 77.0463), rel=5e-4)
    assert (double_sigma, double_bound) == pytest.approx((2 * sigma, 2 * bound))
    assert bound > sigma


def test_too_few_or_broken_values_fail():
    with pytest.raises(ValueError):
        sigma_bound([0.5, 0.7])
    with pytest.raises(ValueError):
        sigma_bound([0.5, float("nan"), 0.7, 0.1])


def test_values_from_the_sample_logs(tmp_path):
    for sample, text in ((2, "ratio_deviation_pct = -0.25\n"), (10, "ratio_deviation_pct = 0.75\n"),
                         (1, "ratio_deviation_pct = 0.5\n")):
        folder = tmp_path / "spec" / "mismatch" / f"tt_cs_13p_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    assert sample_values(tmp_path, "mismatch", "ratio_deviation_pct") == [0.5, -0.25, 0.75]
    with pytest.raises(ValueError):
        sample_values(tmp_path, "mismatch", "ratio_error_pct")
    with pytest.raises(ValueError):
        sample_values(tmp_path, "convert", "ratio_deviation_pct")


def test_a_sample_without_its_figure_fails(tmp_path):
    for sample, text in ((1, "ratio_deviation_pct = 0.5\n"), (2, "mismatch: only 1 rising edges\n")):
        folder = tmp_path / "spec" / "mismatch" / f"tt_cs_13p_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    with pytest.raises(ValueError):
        sample_values(tmp_path, "mismatch", "ratio_deviation_pct")
