"""Tie distance and wide-metal spacing of small drawn layouts."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


@pytest.fixture(scope="module")
def layers():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return rules.kit_layers(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")


def draw(path, layers, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def violations(path, rule):
    return rules.check(path)[rule]


# Substrate ties

def tie_layout(path, layers, gap):
    n_active = ("Activ.drawing", (0, 0, 1, 1))
    tie = [("Activ.drawing", (1 + gap, 0, 2 + gap, 1)), ("pSD.drawing", (0.7 + gap, -0.3, 2.3 + gap, 1.3))]
    return draw(path, layers, [n_active, *tie])


def test_tie_just_within_reach(tmp_path, layers):
    assert violations(tie_layout(tmp_path / "near.gds", layers, 18.99), "LU.b") == []


def test_tie_just_out_of_reach(tmp_path, layers):
    found = violations(tie_layout(tmp_path / "far.gds", layers, 19.01), "LU.b")
    assert len(found) == 1
    assert "(0.000, 0.000)" in found[0]


def test_tie_distance_is_euclidean(tmp_path, layers):
    # 14.2 um along both axes is 20.08 um away, which a square reach would let through
    shapes = [("Activ.drawing", (0, 0, 1, 1)), ("Activ.drawing", (15.2, 15.2, 16.2, 16.2)),
              ("pSD.drawing", (14.9, 14.9, 16.5, 16.5))]
    assert len(violations(draw(tmp_path / "diagonal.gds", layers, shapes), "LU.b")) == 1


def test_n_active_in_nwell_needs_no_tie(tmp_path, layers):
    shapes = [("Activ.drawing", (0, 0, 1, 1)), ("NWell.drawing", (-1, -1, 2, 2)),
              ("Activ.drawing", (60, 0, 61, 1)), ("pSD.drawing", (59.7, -0.3, 61.3, 1.3))]
    assert violations(draw(tmp_path / "well.gds", layers, shapes), "LU.b") == []


def test_layout_without_ties_fails(tmp_path, layers):
    shapes = [("Activ.drawing", (0, 0, 1, 1)), ("Metal1.drawing", (0, 0, 1, 1))]
    assert len(violations(draw(tmp_path / "untied.gds", layers, shapes), "LU.b")) == 1


# Wide metal: a wide line and a narrow one beside it

WIDE_CASES = [
    # rule, layer, wide line width, run, narrow width, legal space
    ("M1.e", "Metal1", 0.31, 5.0, 0.16, 0.22),
    ("M1.f", "Metal1", 10.01, 20.0, 0.16, 0.6),
    ("M2.e", "Metal2", 0.40, 5.0, 0.2, 0.24),
    ("M3.e", "Metal3", 0.40, 5.0, 0.2, 0.24),
    ("M4.e", "Metal4", 0.40, 5.0, 0.2, 0.24),
    ("M5.e", "Metal5", 0.40, 5.0, 0.2, 0.24),
    ("M3.f", "Metal3", 10.01, 20.0, 0.2, 0.6),
    ("TM2.bR", "TopMetal2", 5.01, 60.0, 2.0, 5.0),
]


def pair(path, layers, layer, width, run, narrow, space):
    shapes = [(f"{layer}.drawing", (0, 0, width, run)),
              (f"{layer}.drawing", (width + space, 0, width + space + narrow, run))]
    return draw(path, layers, shapes)


@pytest.mark.parametrize("rule, layer, width, run, narrow, space", WIDE_CASES)
def test_wide_spacing_just_legal(tmp_path, layers, rule, layer, width, run, narrow, space):
    results = rules.check(pair(tmp_path / "legal.gds", layers, layer, width, run, narrow, space))
    assert not any(results.values()), results


@pytest.mark.parametrize("rule, layer, width, run, narrow, space", WIDE_CASES)
def test_wide_spacing_just_illegal(tmp_path, layers, rule, layer, width, run, narrow, space):
    step = 0.01
    results = rules.check(pair(tmp_path / "illegal.gds", layers, layer, width, run, narrow, space - step))
    assert [name for name, lines in results.items() if lines] == [rule]
    assert len(results[rule]) == 1
    assert f"space {space - step:.3f} um" in results[rule][0]


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.30, 0.21), ("Metal2", 0.39, 0.23)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, layers, layer, width, space):
    results = rules.check(pair(tmp_path / "narrow.gds", layers, layer, width, 5.0, 0.2, space))
    assert not any(results.values()), results


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.01, 1)])
def test_parallel_run_limit(tmp_path, layers, run, count):
    path = pair(tmp_path / "run.gds", layers, "Metal2", 0.40, run, 0.2, 0.23)
    assert len(violations(path, "M2.e")) == count


# Inputs that must fail

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT)


def test_script_exit_codes(tmp_path, layers):
    legal = tie_layout(tmp_path / "near.gds", layers, 18.99)
    illegal = tie_layout(tmp_path / "far.gds", layers, 19.01)
    passed, failed = run_script(legal), run_script(illegal)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert "LU.b: 0 violations" in passed.stdout
    assert failed.returncode == 1
    assert "LU.b: 1 violation" in failed.stdout


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "absent.gds")
    assert run_script(tmp_path / "absent.gds").returncode not in (0, 1)


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(rules.RuleError):
        rules.check(garbled)
    assert run_script(garbled).returncode not in (0, 1)


def test_missing_top_cell_fails(tmp_path, layers):
    path = tie_layout(tmp_path / "near.gds", layers, 18.99)
    with pytest.raises(rules.RuleError):
        rules.check(path, "tapir_core")
    assert run_script(path, "--top", "tapir_core").returncode not in (0, 1)


def test_wrong_kit_fails(tmp_path, layers):
    path = tie_layout(tmp_path / "near.gds", layers, 18.99)
    with pytest.raises(rules.RuleError):
        rules.check(path, kit_root=tmp_path / "nokit")
