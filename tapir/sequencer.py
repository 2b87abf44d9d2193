"""Sign-off bench of the sequencer: its self-checking testbench over the model, and its reset test."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "tapir_sequencer.sv"
BENCH_SOURCES = [SEQUENCER, ROOT / "model" / "tapir_model.sv", ROOT / "tests" / "rtl" / "tapir_sequencer_model_tb.sv"]
RESET_SOURCES = [SEQUENCER, ROOT / "tests" / "rtl" / "tapir_sequencer_reset_tb.sv"]
PARAMS = ROOT / "model" / "tapir_tt.params"

# Hang guard for one Icarus call; the bench takes about a second and has its own watchdog
TOOL_TIMEOUT = 300

BENCH_SUMMARY = re.compile(r"^sequencer bench: (\d+) checks, (\d+) failed$", re.MULTILINE)
RESET_SAMPLES = re.compile(r"^reset test: (\d+) samples of (\d+) output bits$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset test: (\d+) unknown output bits$", re.MULTILINE)


class BenchError(RuntimeError):
    """A tool is missing, a compile or run failed, or a summary line is missing."""


def _call(command, what, cwd):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {TOOL_TIMEOUT} s") from None
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def icarus():
    """Paths of iverilog and vvp, which must be Icarus Verilog 13."""
    tools = [shutil.which(name) for name in ("iverilog", "vvp")]
    if None in tools:
        raise BenchError("iverilog and vvp must be on PATH (Icarus Verilog 13)")
    version = subprocess.run([tools[0], "-V"], capture_output=True, text=True).stdout
    if "version 13." not in version:
        raise BenchError(f"iverilog on PATH is not Icarus Verilog 13: {version.splitlines()[:1]}")
    return tools


def simulate(tools, sources, top, workdir, plusargs=()):
    """Compile and run one testbench top in workdir; its log is kept there as TOP.log."""
    iverilog, vvp = tools
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = workdir / f"{top}.vvp"
    _call([iverilog, "-g2012", "-s", top, "-o", str(image), *map(str, sources)], f"iverilog on {top}", workdir)
    log = _call([vvp, "-n", str(image), *plusargs], f"vvp on {top}", workdir)
    (workdir / f"{top}.log").write_text(log)
    return log


def bench_failures(log):
    """Failed checks from the summary line of the testbench over the model."""
    found = BENCH_SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError("the sequencer bench printed no single summary line")
    checks, failed = map(int, found[0])
    if checks == 0:
        raise BenchError("the sequencer bench made no check")
    return failed


def unknown_outputs(log):
    """Unknown output bits from the reset test's summary line."""
    samples = RESET_SAMPLES.findall(log)
    found = RESET_SUMMARY.findall(log)
    if len(found) != 1 or len(samples) != 1:
        raise BenchError("the reset test printed no single summary line")
    if int(samples[0][0]) == 0 or int(samples[0][1]) == 0:
        raise BenchError("the reset test sampled nothing")
    return int(found[0])


def run(workdir):
    tools = icarus()
    if not PARAMS.is_file():
        raise BenchError(f"missing model parameters {PARAMS}")
    bench_log = simulate(tools, BENCH_SOURCES, "tapir_sequencer_model_tb", workdir, [f"+params={PARAMS}"])
    reset_log = simulate(tools, RESET_SOURCES, "tapir_sequencer_reset_tb", workdir)
    for line in bench_log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return bench_failures(bench_log), unknown_outputs(reset_log)


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            workdir = Path(os.environ["SIGNOFF_DIR"])
            workdir.mkdir(parents=True, exist_ok=True)
            failures, unknowns = run(workdir)
        else:
            with tempfile.TemporaryDirectory() as folder:
                failures, unknowns = run(Path(folder))
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
