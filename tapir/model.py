"""Parameter files of the real-number model, its settled period in closed form, and its period top in Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "tapir_periods.sv", ROOT / "model" / "tapir_model.sv"]

NAMES = (
    "ip", "in", "vh", "vl", "cp_up", "cp_down", "c_pad", "cr", "r_lead", "c_a", "c_b",
    "td_rise_a", "td_rise_b", "slope_rise_a", "slope_rise_b",
    "td_fall_a", "td_fall_b", "slope_fall_a", "slope_fall_b",
    "gap_high", "gap_low", "dump_high_a", "dump_high_b", "dump_low_a", "dump_low_b",
    "bias_settle",
)

# Hang guard for one Icarus call; a run of the period top takes well under a second
TOOL_TIMEOUT = 120


class ModelError(RuntimeError):
    """The model could not be built or run, or printed no usable result."""


def read_params(path):
    """Parameter file as a dict: 'corner' as text, every other name as a float in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path} line {number} is not 'name value': {line}")
        name, text = fields
        if name != "corner" and name not in NAMES:
            raise ModelError(f"{path} line {number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path} line {number}: {name} given twice")
        if name == "corner":
            params[name] = text
            continue
        try:
            params[name] = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text} is not a number") from None
    missing = [name for name in ("corner", *NAMES) if name not in params]
    if missing:
        raise ModelError(f"{path} gives no {', '.join(missing)}")
    return params


def loop_delay(slope, slope_a, slope_b, delay_a, delay_b):
    """Delay at a node slope, linear in slope**(-1/3) through the two measured points."""
    x, x_a, x_b = (s ** (-1.0 / 3.0) for s in (slope, slope_a, slope_b))
    return max(delay_a + (delay_b - delay_a) * (x - x_a) / (x_b - x_a), 0.0)


def settled_period(params, capacitance, lead=0.0):
    """Period in seconds of a channel on capacitance behind lead ohms, with the bias settled."""
    p = params
    c_up = capacitance + p["c_pad"] + p["cp_up"]
    c_down = capacitance + p["c_pad"] + p["cp_down"]
    window = (p["vh"] - p["ip"] * lead) - (p["vl"] + p["in"] * lead)
    slope_up = p["ip"] / c_up
    slope_down = p["in"] / c_down
    delay_rise = loop_delay(slope_up, p["slope_rise_a"], p["slope_rise_b"], p["td_rise_a"], p["td_rise_b"])
    delay_fall = loop_delay(slope_down, p["slope_fall_a"], p["slope_fall_b"], p["td_fall_a"], p["td_fall_b"])
    share = (capacitance - p["c_a"]) / (p["c_b"] - p["c_a"])
    dump_high = p["dump_high_a"] + (p["dump_high_b"] - p["dump_high_a"]) * share
    dump_low = p["dump_low_a"] + (p["dump_low_b"] - p["dump_low_a"]) * share
    falling = c_down * (window + slope_up * delay_rise) / p["in"] - dump_high / p["in"]
    rising = c_up * (window + slope_down * delay_fall) / p["ip"] - dump_low / p["ip"]
    return delay_rise + p["gap_high"] + falling + delay_fall + p["gap_low"] + rising


# Icarus runs of the period top

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH; install Icarus Verilog 13")
    return path


def compile_periods(workdir):
    """Compile the period top into workdir and return the image."""
    image = Path(workdir) / "tapir_periods.vvp"
    try:
        result = subprocess.run(
            [_tool("iverilog"), "-g2012", "-o", str(image), *map(str, MODEL_SOURCES)],
            capture_output=True, text=True, timeout=TOOL_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise ModelError("iverilog timed out on the period top") from None
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed on the period top\n{result.stdout}{result.stderr}")
    return image


FIGURE = re.compile(r"^(period_ref_ns|period_sense_ns|ratio) = (\S+)$", re.MULTILINE)


def run_periods(image, params, capacitance):
    """Settled periods (ns) and ratio of the model on a sensor of capacitance farads."""
    command = [_tool("vvp"), "-n", str(image), f"+params={Path(params).resolve()}",
               f"+cs={capacitance:.9e}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT,
                                cwd=Path(image).parent)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp timed out: {' '.join(command)}") from None
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0 or len(figures) != 3:
        raise ModelError(f"the period top failed: {' '.join(command)}\n{result.stdout}{result.stderr}")
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        raise ModelError(f"the period top printed a figure that is not a positive number\n{result.stdout}")
    return figures
