"""Sign-off bench of the sequencer: the whole run, and its summary lines."""

import os
import subprocess
import sys

import pytest

from tapir.sequencer import ROOT, BenchError, bench_failures, unknown_outputs


def run_bench(env):
    return subprocess.run([sys.executable, "-m", "tapir.sequencer"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def test_bench_passes_on_the_sequencer():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_bench(env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"], result.stderr


def test_bench_without_icarus_fails_and_prints_no_figure(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PATH"] = str(tmp_path)
    result = run_bench(env)
    assert result.returncode != 0
    assert "failures" not in result.stdout and "unknown_outputs" not in result.stdout


def test_summary_lines():
    log = "FAIL at 1.0 ns: 12 pF: count_ref 10231\nsequencer bench: 43 checks, 2 failed\n"
    assert bench_failures(log) == 2
    reset = "reset test: 45 samples of 48 output bits\nreset test: 3 unknown output bits\n"
    assert unknown_outputs(reset) == 3


@pytest.mark.parametrize("log", [
    "",
    "sequencer bench: 43 checks\n",
    "sequencer bench: 0 checks, 0 failed\n",
    "sequencer bench: 43 checks, 0 failed\nsequencer bench: 43 checks, 0 failed\n",
])
def test_missing_or_garbled_bench_summary_fails(log):
    with pytest.raises(BenchError):
        bench_failures(log)


@pytest.mark.parametrize("log", [
    "reset test: 0 unknown output bits\n",
    "reset test: 0 samples of 48 output bits\nreset test: 0 unknown output bits\n",
    "reset test: 45 samples of 48 output bits\nreset test: x unknown output bits\n",
])
def test_missing_or_garbled_reset_summary_fails(log):
    with pytest.raises(BenchError):
        unknown_outputs(log)
