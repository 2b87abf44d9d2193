"""Capacitance matching of the two channels' nets in an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import matching

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_sums_every_capacitor_on_a_net():
    totals, nets = matching.net_capacitance(CASES / "matching_pass.spice")
    expected = {"cref": 11.0, "sense": 12.9, "x_ref_src": 3.0, "x_sense_src": 3.5, "x_ref_snk": 1.65,
                "x_sense_snk": 1.6, "x_ref_x_mirror_ps": 4.5, "x_sense_x_mirror_ps": 3.1,
                "x_ref_x_mirror_ns": 4.5, "x_sense_x_mirror_ns": 6.4}
    for net, value in expected.items():
        assert totals[net] * 1e15 == pytest.approx(value, abs=1e-9), net
    assert "0" not in totals
    assert {"vbpc", "vbnc", "osc_ref"} <= nets


def test_differences_within_limit():
    rows = matching.compare(CASES / "matching_pass.spice", matching.CORE_PAIRS)
    differences = {row[0]: row[5] for row in rows}
    assert differences["node"] == pytest.approx(1.9, abs=1e-9)
    assert differences["ps"] == pytest.approx(-1.4, abs=1e-9)
    assert differences["ns"] == pytest.approx(1.9, abs=1e-9)


def run_script(*args):
    return subprocess.run([sys.executable, "-m", "layout.matching", *map(str, args)], capture_output=True,
                          text=True, cwd=ROOT)


def test_matched_netlist_passes():
    result = run_script(CASES / "matching_pass.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "largest difference 1.900 fF on node" in result.stdout


@pytest.mark.parametrize("case, label, difference", [("matching_ref_high", "src", "-2.100"),
                                                     ("matching_sense_high", "ns", "+2.100")])
def test_pair_over_limit_fails_either_way(case, label, difference):
    result = run_script(CASES / f"{case}.spice")
    assert result.returncode == 1
    over = [line for line in result.stdout.splitlines() if line.endswith("over")]
    assert len(over) == 1
    assert over[0].startswith(label) and f"difference {difference} fF" in over[0]


def test_pairs_from_the_command_line():
    result = run_script(CASES / "matching_pass.spice", "--pair", "src:x_ref_src:x_sense_src",
                        "--pair", "x_ref_snk:x_sense_snk")
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 3


def test_missing_net_fails():
    with pytest.raises(matching.MatchingError):
        matching.compare(CASES / "matching_pass.spice", [("node", "cref", "x_sense_node")])
    assert run_script(CASES / "matching_pass.spice", "--pair", "cref:x_sense_node").returncode == 2


def test_net_without_capacitance_fails():
    with pytest.raises(matching.MatchingError):
        matching.compare(CASES / "matching_pass.spice", [("cascode gate", "vbpc", "vbnc")])


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path / "absent.spice").returncode == 2


@pytest.mark.parametrize("line", ["Cw0 cref vssa", "Cw0 cref vssa ten", "Cw0 cref vssa -1e-15"])
def test_garbled_capacitor_fails(tmp_path, line):
    netlist = tmp_path / "garbled.spice"
    text = (CASES / "matching_pass.spice").read_text().replace("Cw0 cref vssa 1.0e-14", line)
    netlist.write_text(text)
    with pytest.raises(matching.MatchingError):
        matching.net_capacitance(netlist)


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "devices.spice"
    lines = (CASES / "matching_pass.spice").read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("Cw")) + "\n")
    assert run_script(netlist).returncode == 2
