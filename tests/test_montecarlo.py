"""Deck, figures and summary of the design-bench Monte Carlo."""

import pytest

from tapir.montecarlo import MonteCarloError, corner, deck, figures, summary

LOG = """
Circuit: tapir trigger bench
vh_sweep            =  7.953100e-01
td_rise_ns = 5.834000e+01
td_fall_ns = 4.910000e+01
"""


def test_figures_of_a_log():
    assert figures(LOG) == {"vh_sweep": 0.79531, "td_rise_ns": 58.34, "td_fall_ns": 49.1}


def test_a_reported_error_or_no_figure_fails():
    with pytest.raises(MonteCarloError):
        figures(LOG + "error: no threshold crossing or path change in the third cycle\n")
    with pytest.raises(MonteCarloError):
        figures("Circuit: tapir trigger bench\n")


def test_summary_of_known_samples():
    table = summary([{"td": 50.0, "vh": 0.8}, {"td": 54.0, "vh": 0.78}, {"td": 52.0, "vh": 0.79}])
    mean, sigma, low, high = table["td"]
    assert (mean, sigma, low, high) == pytest.approx((52.0, 2.0, 50.0, 54.0))
    assert table["vh"][1] == pytest.approx(0.01)


def test_summary_needs_every_figure_in_every_sample():
    with pytest.raises(MonteCarloError):
        summary([{"td": 50.0, "vh": 0.8}, {"td": 54.0}])
    with pytest.raises(MonteCarloError):
        summary([{"td": 50.0}])


def test_deck_takes_the_corner(tmp_path):
    bench = tmp_path / "benches" / "cell.sp"
    bench.parent.mkdir()
    bench.write_text("cell bench\n.lib cornerMOSlv.lib mos_tt_mismatch\n.include ../spice/cell.spice\n"
                     ".param vdd=1.2\n.control\ntran 1n 1u\n.endc\n.end\n")
    entry = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs",
             "params": {"vddd": 1.08}}
    lines = deck(bench, entry, 7, "/kit/models", "method=gear").splitlines()
    assert lines[0] == "cell bench"
    assert "/kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines[1]
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" not in lines
    assert ".option seed=7 method=gear" in lines and ".temp -20" in lines
    assert f".include {tmp_path / 'spice' / 'cell.spice'}" in lines
    assert lines[-3:] == [".param vdd=1.08", ".param vddd=1.08", ".end"]


def test_unknown_corner_fails():
    assert corner("tt")["process"] == "tt"
    with pytest.raises(MonteCarloError):
        corner("ss_hot")
