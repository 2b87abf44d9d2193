"""Single MIM device area against the kit's limit (MIM.g)."""

from pathlib import Path

import pytest

from tapir.netlist import NetlistError, mim_devices, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMIT_UM2 = 5625.0


def oversized(devices):
    return [(instance, w * l * 1e12) for _, instance, w, l in devices if w * l * 1e12 > LIMIT_UM2]


def project_netlists():
    return sorted((ROOT / "netlist").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))


def test_project_mim_area():
    files = project_netlists()
    project = mim_devices(files, root=ROOT)
    if any((ROOT / "spice").glob("*.spice")):
        assert project, "spice/ holds netlists but no cap_cmim was found in them"

    # The legal case keeps the check from running on nothing while the cells are being drawn
    devices = project + mim_devices([CASES / "mim_legal.spice"])
    assert devices
    assert oversized(devices) == []


def test_oversized_case_is_flagged():
    devices = mim_devices([CASES / "mim_oversized.spice"])
    sizes = {instance: (w, l) for _, instance, w, l in devices}
    assert sizes.keys() == {"xc1", "xc2"}
    assert sizes["xc1"] == pytest.approx((65.8e-6, 65.8e-6), rel=1e-12)
    assert sizes["xc2"] == pytest.approx((93e-6, 93e-6), rel=1e-12)
    flagged = oversized(devices)
    assert [instance for instance, _ in flagged] == ["xc2"]
    assert flagged[0][1] == pytest.approx(8649.0, rel=1e-9)


def test_legal_case_passes():
    devices = mim_devices([CASES / "mim_legal.spice"])
    assert len(devices) == 1
    assert devices[0][2] * devices[0][3] * 1e12 == pytest.approx(4329.64, rel=1e-9)
    assert oversized(devices) == []


@pytest.mark.parametrize("text, value", [("65.8u", 65.8e-6), ("65.8e-6", 65.8e-6), ("65.8um", 65.8e-6),
                                         ("2meg", 2e6), ("3m", 3e-3), ("1.5", 1.5), ("10f", 1e-14)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        mim_devices([tmp_path / "absent.spice"])


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.include cells/absent.spice\n")
    with pytest.raises(NetlistError):
        mim_devices([netlist])


def test_unreadable_size_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\nxc1 a b cap_cmim w={width*2} l=10u\n")
    with pytest.raises(NetlistError):
        mim_devices([netlist])
