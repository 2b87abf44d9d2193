"""End-point linearity of the model's ratio and of the transistors' edge-time ratio."""

import numpy as np
import pytest

from tapir.linearity import endpoint_deviation, main, transistor_linearity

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


# Transistor figure from a sign-off run's convert runs
CR = 13.01e-12
PERIOD_REF_US = 5.07829


def write_spec(spec, errors, corner="tt", cr=CR, netlist="extracted"):
    """Convert run folders and values.csv whose periods give the signed ratio errors (in %) at 12, 13, 14 pF."""
    rows = ["row,where,value,unit,netlist"]
    for load, error in zip(("12p", "13p", "14p"), errors):
        cs = float(load[:-1]) * 1e-12
        run = spec / "convert" / f"{corner}_cs_{load}"
        run.mkdir(parents=True)
        sense = PERIOD_REF_US * cs / cr * (1 + error / 100)
        (run / "post.log").write_text(f"period_ref_us = {PERIOD_REF_US:.12g}\nperiod_sense_us = {sense:.12g}\n"
                                      f"count_ref = 1300\n")
        (run / "capacitors.txt").write_text(f"cr = {cr:.6E}\ncs = {cs:.6E}\nn = 8\n")
        header = "* tapir_core, extracted by Magic\n" if netlist == "extracted" else ""
        (run / "cells.spice").write_text(f"{header}.subckt tapir_core vdda vssa\n.ends tapir_core\n")
        rows.append(f"ratio_error,{corner} cs={load},{abs(error):.6g},%,{netlist}")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_transistor_departure_has_its_sign_and_size(tmp_path, sign):
    # the ratio bows by 0.01 % at 13 pF
    errors = (0.10, 0.10 + sign * 0.01, 0.10)
    write_spec(tmp_path, errors)
    deviation, measured, netlist = transistor_linearity(tmp_path, "tt")
    assert netlist == "extracted core"
    assert measured == pytest.approx(errors, abs=1e-6)
    assert deviation == pytest.approx(sign * 0.01, rel=0.01)


def test_transistor_departure_with_unequal_ends_in_both_orders(tmp_path):
    rising, falling = tmp_path / "rising", tmp_path / "falling"
    write_spec(rising, (0.05, 0.12, 0.15))
    write_spec(falling, (0.15, 0.12, 0.05))
    up, _, _ = transistor_linearity(rising, "tt")
    down, _, _ = transistor_linearity(falling, "tt")
    # the end-point line of the ratio, not of the error: the two differ by (e14 - e12) / 26
    assert up == pytest.approx(0.12 - (6 * 0.05 + 7 * 0.15) / 13, abs=2e-4)
    assert down == pytest.approx(0.12 - (6 * 0.15 + 7 * 0.05) / 13, abs=2e-4)
    assert up != pytest.approx(down, abs=1e-3)


def test_transistor_mode_prints_a_transistor_figure(tmp_path, capsys):
    write_spec(tmp_path, (0.10, 0.11, 0.10))
    assert main(["--transistors", str(tmp_path), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("transistor figure")
    assert "tt (extracted core)" in out and "+0.0100 %" in out


def test_a_schematic_core_is_named_so(tmp_path):
    # signoff's values.csv says schematic for every run that holds a schematic cell, so the netlist
    # is read from the run's own cells
    write_spec(tmp_path, (0.10, 0.11, 0.10), netlist="schematic")
    assert transistor_linearity(tmp_path, "tt")[2] == "schematic core"


def test_model_mode_prints_a_model_figure(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--corners", "tt", "--points", "3"]) == 0
    assert capsys.readouterr().out.startswith("model figure")


def broken(spec, case):
    run = spec / "convert" / "tt_cs_13p"
    if case == "missing_run":
        for path in run.iterdir():
            path.unlink()
        run.rmdir()
    elif case == "missing_period":
        (run / "post.log").write_text("period_ref_us = 5.07829\n")
    elif case == "garbled":
        (run / "post.log").write_text((run / "post.log").read_text() + "period_sense_us: 5.1\n")
    elif case == "wrong_load":
        (run / "capacitors.txt").write_text("cr = 1.301E-11\ncs = 1.2E-11\nn = 8\n")
    elif case == "other_cr":
        (run / "capacitors.txt").write_text("cr = 1.431E-11\ncs = 1.3E-11\nn = 8\n")
    elif case == "values_disagree":
        text = (spec / "values.csv").read_text().replace("tt cs=13p,0.11,", "tt cs=13p,0.21,")
        (spec / "values.csv").write_text(text)
    elif case == "no_cells":
        (run / "cells.spice").unlink()
    elif case == "no_values":
        (spec / "values.csv").unlink()
    elif case == "other_corner":
        (run.parent / "ss_cold_cs_13p").mkdir()
        run.rename(run.parent / "tt_cs_13p_old")


@pytest.mark.parametrize("case", ["missing_run", "missing_period", "garbled", "wrong_load", "other_cr",
                                  "values_disagree", "no_cells", "no_values", "other_corner"])
def test_broken_runs_fail(tmp_path, case):
    write_spec(tmp_path, (0.10, 0.11, 0.10))
    broken(tmp_path, case)
    with pytest.raises(ValueError):
        transistor_linearity(tmp_path, "tt")
    assert main(["--transistors", str(tmp_path), "--corners", "tt"]) == 1
