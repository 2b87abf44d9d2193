"""Real-number model against its closed-form period, and its parameter files."""

import shutil

import pytest

from tapir.model import ROOT, ModelError, compile_periods, read_params, run_periods, settled_period

TT = ROOT / "tests" / "cases" / "model_tt.params"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot run")
    return compile_periods(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_periods_match_the_closed_form(image, corner):
    params = read_params(ROOT / "model" / f"tapir_{corner}.params")
    for sensor in (12e-12, 12.7e-12, 13.2e-12, 14e-12):
        figures = run_periods(image, ROOT / "model" / f"tapir_{corner}.params", sensor)
        reference = settled_period(params, params["cr"]) * 1e9
        sense = settled_period(params, sensor, params["r_lead"]) * 1e9
        assert figures["period_ref_ns"] == pytest.approx(reference, rel=1e-9)
        assert figures["period_sense_ns"] == pytest.approx(sense, rel=1e-9)
        assert figures["ratio"] == pytest.approx(sense / reference, rel=1e-9)


def test_tt_reference_period_by_hand():
    # 13.290 pF over 0.383 V plus 7.95 mV of overshoot at 2.010 uA is 2.584 us down, less the
    # dump; the whole period comes to 5075.01 ns.
    params = read_params(TT)
    assert settled_period(params, params["cr"]) == pytest.approx(5075.008e-9, rel=1e-6)


def test_lead_resistance_shortens_the_period():
    params = read_params(TT)
    without = settled_period(params, 13e-12)
    with_lead = settled_period(params, 13e-12, params["r_lead"])
    # 100 ohm takes I R off each side of the window, about 0.4 mV of 383 mV
    assert without - with_lead == pytest.approx(5.30e-9, rel=0.01)


def test_pad_loads_both_channels(image, tmp_path):
    padded = tmp_path / "padded.params"
    padded.write_text(TT.read_text().replace("c_pad 0\n", "c_pad 0.28e-12\n"))
    params, bare = read_params(padded), read_params(TT)
    assert params["c_pad"] == pytest.approx(0.28e-12)
    figures = run_periods(image, padded, 13e-12)
    assert figures["period_ref_ns"] == pytest.approx(settled_period(params, params["cr"]) * 1e9, rel=1e-9)
    assert figures["period_sense_ns"] == pytest.approx(settled_period(params, 13e-12, params["r_lead"]) * 1e9, rel=1e-9)
    # 0.28 pF over the 0.383 V window at 1.99 and 2.01 uA adds about 107 ns to each period, and
    # the overshoot on the slower ramps a little more
    for capacitance in (params["cr"], 13e-12):
        added = settled_period(params, capacitance) - settled_period(bare, capacitance)
        assert added == pytest.approx(0.28e-12 * 0.383 * (1 / 1.988e-6 + 1 / 2.010e-6), rel=0.03)


def test_negative_pad_is_refused(image, tmp_path):
    path = tmp_path / "negative.params"
    path.write_text(TT.read_text().replace("c_pad 0\n", "c_pad -1e-13\n"))
    with pytest.raises(ModelError):
        run_periods(image, path, 13e-12)


def broken_copies(tmp_path):
    text = TT.read_text()
    cases = {
        "missing": text.replace("gap_low 4.59021e-9\n", ""),
        "unparsed": text.replace("vh 0.782745", "vh 0.782745 V"),
        "not_a_number": text.replace("vh 0.782745", "vh 0.78V"),
        "unknown": text + "vth 0.6\n",
        "twice": text + "ip 2e-6\n",
    }
    for name, content in cases.items():
        path = tmp_path / f"{name}.params"
        path.write_text(content)
        yield path


def test_broken_parameter_files_fail_in_python_and_in_the_model(image, tmp_path):
    for path in broken_copies(tmp_path):
        with pytest.raises(ModelError):
            read_params(path)
        with pytest.raises(ModelError):
            run_periods(image, path, 13e-12)
    with pytest.raises(ModelError):
        run_periods(image, tmp_path / "absent.params", 13e-12)
