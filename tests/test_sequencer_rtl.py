"""Icarus smoke run of the conversion sequencer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tapir_sequencer.sv", ROOT / "tests" / "rtl" / "tapir_sequencer_tb.sv"]


def test_sequencer_smoke(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the sequencer testbench cannot run")

    image = tmp_path / "tapir_sequencer_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=600)
    lines = run.stdout.strip().splitlines()
    assert lines, f"testbench printed nothing\n{run.stderr}"
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1].strip())
    assert summary, f"no closing line\n{run.stdout}\n{run.stderr}"
    passed, failed = map(int, summary.groups())
    assert run.returncode == 0 and failed == 0 and passed > 0, run.stdout
