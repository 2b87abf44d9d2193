"""Edge, period and duty measurements on waveforms with known answers."""

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from tapir.post import counted_windows, duties
from tapir.waveform import WaveformError, count_from_bits, crossings, duty, read_raw, value_at, worst

PERIOD = 5e-6
DUTY = 0.47
HIGH = 1.2
LEVEL = 0.6
RAMP = 2e-9


def square_wave(cycles=20, delay=0.3e-6, seed=7):
    """Trapezoidal wave that starts low, sampled at its corners and at random moments."""
    corners = []
    for cycle in range(cycles):
        start = delay + cycle * PERIOD
        fall = start + DUTY * PERIOD
        corners += [start, start + RAMP, fall, fall + RAMP]
    end = delay + cycles * PERIOD
    random = np.random.default_rng(seed).uniform(0, end, 4000)
    time = np.unique(np.concatenate([[0.0, end], corners, random]))
    shape_time = np.concatenate([[0.0], corners, [end]])
    shape_value = np.concatenate([[0.0], np.tile([0.0, HIGH, HIGH, 0.0], cycles), [0.0]])
    return time, np.interp(time, shape_time, shape_value)


def write_ngspice_raw(path, columns):
    """Binary raw file laid out as ngspice writes it."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    header = ["Title: synthetic", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    header += ["Binary:", ""]
    path.write_bytes("\n".join(header).encode("ascii") + data.tobytes())


def write_spicelib_raw(path, columns):
    raw = RawWrite(fastacces=False)
    raw.add_trace(Trace("time", columns["time"], whattype="time", numerical_type="double"))
    for name, values in columns.items():
        if name != "time":
            raw.add_trace(Trace(name, values))
    raw.save(str(path))


WRITERS = {"ngspice": write_ngspice_raw, "spicelib": write_spicelib_raw}


RUN_FROM = 0.1e-6


@pytest.fixture(params=sorted(WRITERS))
def raw_file(request, tmp_path):
    time, values = square_wave()
    path = tmp_path / f"square_{request.param}.raw"
    run = np.where(time > RUN_FROM, HIGH, 0.0)
    WRITERS[request.param](path, {"time": time, "v(out)": values, "v(run)": run, "v(idle)": np.zeros_like(time)})
    return path


# Known answers, through the functions that the benches call

def test_square_wave_recovered(raw_file):
    time, traces = read_raw(raw_file, ["v(out)", "v(run)"])
    (counted,) = counted_windows(time, traces["v(out)"], traces["v(run)"], LEVEL, [18])
    assert len(counted) == 19
    assert counted[-1] == pytest.approx(0.3e-6 + 19 * PERIOD + RAMP / 2, rel=1e-6)
    assert (counted[-1] - counted[0]) / 18 == pytest.approx(PERIOD, rel=1e-6)
    assert duties(time, traces["v(out)"], counted, LEVEL) == pytest.approx(np.full(18, 100 * DUTY), rel=1e-3)


def test_inverted_wave_gives_the_low_share():
    time, values = square_wave()
    inverted = HIGH - values
    rising = crossings(time, inverted, LEVEL, rising=True)
    assert duties(time, inverted, rising, LEVEL) == pytest.approx(np.full(len(rising) - 1, 100 * (1 - DUTY)), rel=1e-3)


def test_counted_edges_are_the_last_before_run_falls():
    time, values = square_wave()
    run = np.where((time > RUN_FROM) & (time < 0.3e-6 + 12.5 * PERIOD), HIGH, 0.0)
    (counted,) = counted_windows(time, values, run, LEVEL, [4])
    assert counted[0] == pytest.approx(0.3e-6 + 8 * PERIOD + RAMP / 2, rel=1e-6)
    assert counted[-1] == pytest.approx(0.3e-6 + 12 * PERIOD + RAMP / 2, rel=1e-6)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_value_at():
    assert value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(WaveformError):
        value_at([0.0, 2.0], [1.0, 3.0], 2.5)


def test_count_from_bits_order():
    assert count_from_bits([HIGH, HIGH, 0.0, 0.0], LEVEL) == 3
    assert count_from_bits([0.0, 0.0, HIGH, HIGH], LEVEL) == 12


# Edge order

def test_swapped_edge_caught():
    # duty() is what the benches' duty measurement runs on the counted edges
    rising = np.array([0.0, 10.0, 20.0, 30.0])
    falling = np.array([4.0, 14.0, 24.0, 34.0])
    assert duty(rising, falling) == pytest.approx([0.4, 0.4, 0.4])
    rising[2], falling[1] = falling[1], rising[2]
    with pytest.raises(WaveformError, match="in a row"):
        duty(rising, falling)


def test_fewer_periods_than_counted_fails():
    time, values = square_wave(cycles=2)
    run = np.where(time > RUN_FROM, HIGH, 0.0)
    with pytest.raises(WaveformError, match="only 2 rising edges"):
        counted_windows(time, values, run, LEVEL, [4])


def test_time_running_backwards_fails():
    time, values = square_wave()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(WaveformError):
        crossings(time, values, LEVEL)


# Worst value

@pytest.mark.parametrize("values, target, expected", [
    ([0.49, 0.535, 0.47], 0.5, 0.535),
    ([0.53, 0.46], 0.5, 0.46),
    ([0.48, 0.52], 0.5, 0.52),
    ([48.2, 50.0, 51.1], 50.0, 48.2),
])
def test_worst_in_both_orders(values, target, expected):
    assert worst(values, target) == expected
    assert worst(values[::-1], target) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst([], 0.5)
    with pytest.raises(WaveformError):
        worst([0.5, float("nan")], 0.5)


# Broken inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw", ["v(out)"])


def test_missing_trace_fails(raw_file):
    with pytest.raises(WaveformError, match="no trace v\\(absent\\)"):
        read_raw(raw_file, ["v(out)", "v(absent)"])


@pytest.mark.parametrize("keep", [0.5, 0.999, -1, -8])
def test_truncated_file_fails(raw_file, tmp_path, keep):
    data = raw_file.read_bytes()
    cut = int(len(data) * keep) if keep > 0 else len(data) + keep
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(data[:cut])
    with pytest.raises(WaveformError):
        read_raw(truncated, ["v(out)"])


def test_header_only_fails(raw_file, tmp_path):
    data = raw_file.read_bytes()
    marker = b"Binary:\n" if b"Binary:\n" in data else "Binary:\n".encode("utf_16_le")
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[:data.index(marker) + len(marker)])
    with pytest.raises(WaveformError):
        read_raw(cut, ["v(out)"])


def test_garbled_data_fails(tmp_path):
    time, values = square_wave()
    values[50] = np.nan
    path = tmp_path / "garbled.raw"
    write_ngspice_raw(path, {"time": time, "v(out)": values})
    with pytest.raises(WaveformError, match="not finite"):
        read_raw(path, ["v(out)"])


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Simulation interrupted\nno data here\n")
    with pytest.raises(WaveformError):
        read_raw(path, ["v(out)"])
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(WaveformError):
        read_raw(empty, ["v(out)"])


# Trace names

def test_names_as_ngspice_stores_them(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "names.raw"
    write_ngspice_raw(path, {"time": time, "out": time * 2, "vdda#branch": -time})
    _, traces = read_raw(path, ["v(out)", "i(vdda)"])
    assert traces["v(out)"] == pytest.approx(time * 2)
    assert traces["i(vdda)"] == pytest.approx(-time)


def test_inner_node_of_an_extracted_cell(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "flat.raw"
    write_ngspice_raw(path, {"time": time, "v(xdut.xcore.x_ref_chg_p)": time * 3, "v(xdut.xcore.x_sense_chg_p)": time})
    _, traces = read_raw(path, ["v(xdut.xcore.x_ref.chg_p)", "v(xdut.xcore.x_sense.chg_p)"])
    assert traces["v(xdut.xcore.x_ref.chg_p)"] == pytest.approx(time * 3)
    assert traces["v(xdut.xcore.x_sense.chg_p)"] == pytest.approx(time)


def test_schematic_name_comes_first(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "both.raw"
    write_ngspice_raw(path, {"time": time, "v(x1.x2.n)": time * 2, "v(x1.x2_n)": time})
    _, traces = read_raw(path, ["v(x1.x2.n)"])
    assert traces["v(x1.x2.n)"] == pytest.approx(time * 2)


def test_other_channel_is_no_match(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "other.raw"
    write_ngspice_raw(path, {"time": time, "v(xdut.xcore.x_sense_chg_p)": time})
    with pytest.raises(WaveformError):
        read_raw(path, ["v(xdut.xcore.x_ref.chg_p)"])
