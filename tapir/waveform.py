"""Raw-file reading and edge measurements for the tapir benches."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class WaveformError(Exception):
    """A waveform that is missing, unreadable or cannot give the figure asked for."""


# Raw files

def _header(path):
    """Header fields of a raw file, and its encoding and the offset of its data."""
    data = path.read_bytes()
    if data[:2] in (b"T\x00", b"\xff\xfe"):
        encoding, width = "utf_16_le", 2
    else:
        encoding, width = "latin-1", 1
    fields = {}
    start = 2 if data[:2] == b"\xff\xfe" else 0
    position = start
    while True:
        end = data.find("\n".encode(encoding), position)
        if end < 0:
            raise WaveformError(f"{path}: the header never ends")
        line = data[position:end].decode(encoding, errors="replace").strip()
        position = end + width
        if line.lower() in ("binary:", "values:"):
            fields["format"] = line[:-1].lower()
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
        if position - start > 1_000_000:
            raise WaveformError(f"{path}: no data section")
    return fields, len(data) - position


def _resolve(requested, available):
    """Trace name in the file for a name as a deck writes it: v(x) may be stored as x, i(v) as v#branch."""
    lower = {name.lower(): name for name in available}
    key = requested.strip().lower()
    candidates = [key]
    voltage = re.fullmatch(r"v\((.+)\)", key)
    current = re.fullmatch(r"i\((.+)\)", key)
    if voltage:
        candidates.append(voltage[1])
    elif current:
        candidates.append(current[1] + "#branch")
    elif key.endswith("#branch"):
        candidates.append(f"i({key[:-7]})")
    else:
        candidates.append(f"v({key})")
    # An extracted cell is flat, so its inner node x1.n is stored as x1_n under the cell's instance
    for candidate in list(candidates):
        inner = re.fullmatch(r"(v\()?(.+?)(\))?", candidate)
        parts = inner[2].split(".")
        for joined in range(2, len(parts)):
            name = ".".join(parts[:-joined] + ["_".join(parts[-joined:])])
            candidates.append(f"{inner[1] or ''}{name}{inner[3] or ''}")
    for candidate in candidates:
        if candidate in lower:
            return lower[candidate]
    return None


def read_raw(path, names):
    """Time axis and the named traces of a transient raw file.

    Returns (time, {name: values}) with the names exactly as asked. A missing, truncated or
    garbled file, or an absent trace, raises WaveformError.
    """
    path = Path(path)
    names = list(names)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")

    fields, data_bytes = _header(path)
    try:
        points = int(fields["no. points"])
        variables = int(fields["no. variables"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: the header gives no point or variable count") from None
    if points < 2 or variables < 2:
        raise WaveformError(f"{path}: {points} points of {variables} variables")

    # Binary size check
    # ngspice stores every value as a double. LTspice and spicelib's RawWrite store the axis as a
    # double and the traces as floats unless the flags say double.
    flags = fields.get("flags", "").lower()
    if fields["format"] == "binary":
        if "complex" in flags:
            point_bytes = 16 * variables
        elif "ngspice" in fields.get("command", "").lower() or "double" in flags:
            point_bytes = 8 * variables
        else:
            point_bytes = 8 + 4 * (variables - 1)
        if data_bytes < points * point_bytes:
            raise WaveformError(f"{path}: truncated, {data_bytes} data bytes for {points} points "
                                f"of {variables} variables")

    try:
        raw = RawRead(str(path), verbose=False)
        available = raw.get_trace_names()
        found = {name: _resolve(name, available) for name in names}
        absent = [name for name, stored in found.items() if stored is None]
        if absent:
            raise WaveformError(f"{path}: no trace {', '.join(absent)} (the file holds {', '.join(available)})")
        # spicelib 1.6 finds no axis in ngspice files, so the first trace is taken instead
        if available[0].lower() != "time":
            raise WaveformError(f"{path}: not a transient run, its axis is {available[0]}")
        time = np.abs(np.asarray(raw.get_trace(available[0]).get_wave(), dtype=float))
        traces = {name: np.asarray(raw.get_trace(stored).get_wave(), dtype=float)
                  for name, stored in found.items()}
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    for name, values in [("time", time), *traces.items()]:
        if len(values) != points:
            raise WaveformError(f"{path}: truncated, {name} has {len(values)} of {points} points")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}: {name} holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: the time axis runs backwards")
    return time, traces


# Edges

def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveformError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2:
        raise WaveformError("fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("a waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("the time axis runs backwards")
    return time, values


def crossings(time, values, level, rising=True):
    """Times at which values pass level upwards (or downwards), interpolated linearly."""
    time, values = _checked(time, values)
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def _check_alternating(rising, falling):
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    merged = sorted([(moment, "rising") for moment in rising] + [(moment, "falling") for moment in falling])
    for (first, kind), (second, next_kind) in zip(merged, merged[1:]):
        if kind == next_kind:
            raise WaveformError(f"two {kind} edges in a row, at {first:.6g} s and {second:.6g} s")
    return rising, falling


def periods(rising):
    """Periods between successive rising edges."""
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or len(rising) < 2:
        raise WaveformError("a period needs two rising edges")
    spans = np.diff(rising)
    if np.any(spans <= 0):
        raise WaveformError("rising edges out of order")
    return spans


def duty(rising, falling):
    """Share of each period spent high, as a fraction, for every period from one rising edge to the next."""
    rising, falling = _check_alternating(rising, falling)
    spans = periods(rising)
    shares = np.empty(len(spans))
    for number, (start, end) in enumerate(zip(rising[:-1], rising[1:])):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} falling edges in the period from {start:.6g} s")
        shares[number] = (inside[0] - start) / spans[number]
    return shares


def worst(values, target):
    """The value furthest from target. Of two equally far, the larger one is taken."""
    values = np.asarray(values, dtype=float).ravel()
    if not len(values):
        raise WaveformError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise WaveformError("values that are not finite")
    distance = np.abs(values - target)
    furthest = values[distance == distance.max()]
    return float(furthest.max())


# Helpers

def value_at(time, values, moment):
    """Value at one moment, interpolated linearly."""
    time, values = _checked(time, values)
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:.6g} s lies outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(moment, time, values))


def count_from_bits(levels, threshold):
    """Integer from bit voltages, least significant bit first."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not len(levels) or not np.all(np.isfinite(levels)):
        raise WaveformError("no readable bit levels")
    return int(sum(1 << place for place, level in enumerate(levels) if level > threshold))
