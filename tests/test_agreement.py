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
    "vh_v": 0.78, "vl_v": 0.40, "load_low_pf": 10.0, "load_high_pf": 16.0, "cr_pf": 13.0, "c_pad_ff": 280.0,
    "ip_ua": 2.0, "in_ua": 2.01, "cp_up_ff": 195.0, "cp_down_ff": 286.0,
    "td_rise_10p_ns": 49.0, "td_rise_16p_ns": 55.0, "td_fall_10p_ns": 47.0, "td_fall_16p_ns": 53.0,
    "slope_up_10p_mv_ns": 0.193, "slope_up_16p_mv_ns": 0.121, "slope_down_10p_mv_ns": 0.194, "slope_down_16p_mv_ns": 0.122,
    "gap_high_10p_ns": 4.7, "gap_high_16p_ns": 4.9, "gap_low_10p_ns": 4.5, "gap_low_16p_ns": 4.6,
    "dump_high_10p_fc": 179.0, "dump_high_16p_fc": 176.0, "dump_low_10p_fc": 248.0, "dump_low_16p_fc": 251.0,
}


def test_parameter_file_reads_back_in_si_units(tmp_path):
    values = agreement.parameters(FIGURES, 3.1e-6, "tt")
    path = tmp_path / "tapir_tt.params"
    path.write_text(agreement.parameter_text(values, "a test"))
    params = read_params(path)
    assert params["corner"] == "tt"
    assert params["ip"] == pytest.approx(2.0e-6)
    assert params["cr"] == pytest.approx(13e-12)
    assert params["c_pad"] == pytest.approx(0.28e-12)
    assert params["c_a"] == pytest.approx(10e-12)
    assert params["c_b"] == pytest.approx(16e-12)
    assert params["slope_rise_a"] == pytest.approx(0.193e6)
    assert params["slope_fall_b"] == pytest.approx(0.122e6)
    assert params["td_rise_a"] == pytest.approx(49e-9)
    assert params["td_fall_b"] == pytest.approx(53e-9)
    assert params["gap_high"] == pytest.approx(4.8e-9)
    assert params["gap_low"] == pytest.approx(4.55e-9)
    assert params["dump_high_a"] == pytest.approx(179e-15)
    assert params["dump_low_b"] == pytest.approx(251e-15)
    assert params["bias_settle"] == pytest.approx(3.1e-6)


def test_parameters_need_every_figure_of_both_loads():
    for name in ("td_rise_16p_ns", "dump_low_10p_fc", "c_pad_ff", "gap_high_10p_ns"):
        with pytest.raises(KeyError):
            agreement.parameters({key: value for key, value in FIGURES.items() if key != name}, 3.1e-6, "tt")


@pytest.mark.parametrize("cs", [12e-12, 14e-12, 11.6e-12, 14.4e-12])
def test_fit_loads_clear_of_the_run(cs):
    agreement.check_clearance(FIGURES, cs)


@pytest.mark.parametrize("cs", [11.4e-12, 14.6e-12, 9e-12, 17e-12])
def test_fit_loads_too_near_the_run_are_refused(cs):
    with pytest.raises(agreement.AgreementError):
        agreement.check_clearance(FIGURES, cs)


@pytest.mark.parametrize("cr", [11.3, 14.8])
def test_fit_loads_too_near_cr_are_refused(cr):
    with pytest.raises(agreement.AgreementError):
        agreement.check_clearance({**FIGURES, "cr_pf": cr}, 13e-12)


def test_fit_loads_must_be_whole_picofarads():
    with pytest.raises(agreement.AgreementError):
        agreement.parameters({**FIGURES, "load_low_pf": 10.4}, 3.1e-6, "tt")


def test_copy_names_its_run(tmp_path):
    run = tmp_path / "tt_cs_12p"
    run.mkdir()
    values = agreement.parameters(FIGURES, 3.1e-6, "tt")
    (run / "tapir_tt.params").write_text(agreement.parameter_text(values, "a test"))
    target = tmp_path / "copy.params"
    agreement.copy_parameters(run, target, "a note")
    text = target.read_text().splitlines()
    assert "tt_cs_12p" in text[0] and "a note" in text[0]
    assert read_params(target)["ip"] == pytest.approx(2.0e-6)


def project_decks(tmp_path):
    return {name: agreement.deck(f"benches/{name}.sp", tmp_path / "header.spice", tmp_path / "cells.spice", "12p")
            for name in ("offset", "agreement")}


def test_the_project_decks_carry_matching_pads(tmp_path):
    agreement.check_pads(project_decks(tmp_path))


def without(decks, deck, instance):
    lines = [line for line in decks[deck].splitlines() if not line.startswith(instance + " ")]
    assert len(lines) == len(decks[deck].splitlines()) - 1
    return {**decks, deck: "\n".join(lines) + "\n"}


@pytest.mark.parametrize("deck, instance", [
    ("offset", "xpad_probe"), ("offset", "xpad_low"), ("offset", "xpad_high"),
    ("agreement", "xpad_sense"), ("agreement", "xpad_ref"),
])
def test_a_pad_missing_on_a_pin_or_the_probe_fails(tmp_path, deck, instance):
    with pytest.raises(agreement.AgreementError):
        agreement.check_pads(without(project_decks(tmp_path), deck, instance))


def test_a_pad_on_the_probe_alone_fails(tmp_path):
    decks = project_decks(tmp_path)
    lines = decks["offset"].splitlines()
    decks["offset"] = "\n".join(lines[:2] + ["xextra pad_probe 0 tapir_pad_cell"] + lines[2:]) + "\n"
    with pytest.raises(agreement.AgreementError):
        agreement.check_pads(decks)


def test_instances_inside_subcircuits_and_the_control_block_are_skipped():
    lines = [".subckt pad_wrap a b", "xinner a b tapir_pad", ".ends pad_wrap", "xsensor sense 0 tapir_sensor c=12p",
             ".control", "tran 10n 1u sense", ".endc", "vsource sense 0 0"]
    assert agreement.top_instances(lines) == [(["sense", "0"], "tapir_sensor")]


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
