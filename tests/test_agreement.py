"""Deck preparation and parameter handling of the agreement bench."""

import pytest

from tapir import agreement
from tapir.model import read_params


def test_si_values():
    assert agreement.si_value("12p") == pytest.approx(12e-12)
    assert agreement.si_value("1.3e-11") == pytest.approx(13e-12)
    assert agreement.si_value("2meg") == pytest.approx(2e6)
    with pytest.raises(agreement.AgreementError):
        agreement.si_value("twelve")


def test_header_parameters_leave_the_deck():
    assert agreement.without_parameters(".param vdd=1.2 vddd=1.2 cs=12p", ("vdd", "vddd", "cs")).startswith("*")
    kept = agreement.without_parameters(".param vdd=1.2 t_wake={1u*2} ramp=0", ("vdd",))
    assert kept == ".param t_wake={1u*2} ramp=0"
    assert agreement.without_parameters("xdut a b tapir_top", ("vdd",)) == "xdut a b tapir_top"


def test_includes_are_written_out_without_the_handed_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* cells\n.subckt tapir_core a b\nr1 a b 1\n.ends\n.subckt keep a b\nr1 a b 2\n.ends keep\n")
    (tmp_path / "deck.sp").write_text("title line\n.include cells.spice\n.param vdd=1.2\nxk 1 0 keep\n.end\n")
    lines = agreement.inlined(tmp_path / "deck.sp", ("tapir_core",))
    assert lines[0] == "title line"
    assert ".subckt keep a b" in lines and "r1 a b 2" in lines
    assert not any("tapir_core" in line for line in lines)
    assert "r1 a b 1" not in lines


def test_every_deck_reads_signoffs_cells_and_corner(tmp_path):
    text = agreement.deck("benches/agreement.sp", tmp_path / "header.spice", tmp_path / "cells.spice", "14p")
    lines = text.splitlines()
    assert lines[1] == f'.include "{tmp_path / "cells.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "header.spice"}"'
    assert ".param cs=14p" in lines
    assert not any(line.lower().startswith(".subckt tapir_core") for line in lines)
    assert not any(line.lower().startswith(".subckt tapir_bias") for line in lines)
    assert ".subckt tapir_top" in text.lower()


FIGURES = {
    "vh_v": 0.78, "vl_v": 0.40, "cs_pf": 12.0, "cr_pf": 13.0, "ip_ua": 2.0, "in_ua": 2.01,
    "cp_up_ff": 195.0, "cp_down_ff": 286.0,
    "td_rise_cs_ns": 51.0, "td_rise_cr_ns": 53.0, "td_fall_cs_ns": 49.0, "td_fall_cr_ns": 51.0,
    "slope_up_cs_mv_ns": 0.163, "slope_up_cr_mv_ns": 0.150, "slope_down_cs_mv_ns": 0.164, "slope_down_cr_mv_ns": 0.151,
    "gap_high_cr_ns": 4.8, "gap_low_cr_ns": 4.6,
    "dump_high_cs_fc": 179.0, "dump_high_cr_fc": 178.0, "dump_low_cs_fc": 248.0, "dump_low_cr_fc": 249.0,
}


def test_parameter_file_reads_back_in_si_units(tmp_path):
    values = agreement.parameters(FIGURES, 3.1e-6, "tt", 12e-12)
    path = tmp_path / "tapir_tt.params"
    path.write_text(agreement.parameter_text(values, "a test"))
    params = read_params(path)
    assert params["corner"] == "tt"
    assert params["ip"] == pytest.approx(2.0e-6)
    assert params["cr"] == pytest.approx(13e-12)
    assert params["c_a"] == pytest.approx(12e-12)
    assert params["slope_rise_a"] == pytest.approx(0.163e6)
    assert params["td_fall_b"] == pytest.approx(51e-9)
    assert params["dump_low_b"] == pytest.approx(249e-15)
    assert params["bias_settle"] == pytest.approx(3.1e-6)


def test_copy_names_its_run(tmp_path):
    run = tmp_path / "tt_cs_12p"
    run.mkdir()
    values = agreement.parameters(FIGURES, 3.1e-6, "tt", 12e-12)
    (run / "tapir_tt.params").write_text(agreement.parameter_text(values, "a test"))
    target = tmp_path / "copy.params"
    agreement.copy_parameters(run, target, "a note")
    text = target.read_text().splitlines()
    assert "tt_cs_12p" in text[0] and "a note" in text[0]
    assert read_params(target)["ip"] == pytest.approx(2.0e-6)


def test_copy_needs_exactly_one_file(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.copy_parameters(tmp_path, tmp_path / "copy.params")


def test_lead_resistance_is_the_sensor_models():
    assert agreement.lead_resistance() == pytest.approx(100.0)


def test_lead_resistance_needs_one_line(tmp_path):
    model = tmp_path / "sensor.spice"
    model.write_text(".subckt tapir_sensor pin gnd c=13p\ncsensor pin gnd {c}\n.ends\n")
    with pytest.raises(agreement.AgreementError):
        agreement.lead_resistance(model)
