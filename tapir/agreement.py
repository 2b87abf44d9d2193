"""Agreement of the real-number model with the transistors on f_ref / f_sense.

Run by signoff as the command of bench agreement, once a corner and sensor value. It simulates the
offset deck for the model's parameters, fitted on two loads that lie clear of the run's sensor and
of Cr, and the agreement deck for the transistors' periods, both on the cells that signoff hands
over. It writes the parameter file, runs the model in Icarus and prints both ratios.
`python3 -m tapir.agreement params RUN OUT [NOTE]` copies one run's parameter file into the model's
folder.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tapir import post
from tapir.model import ModelError, compile_periods, run_periods
from tapir.netlist import spice_number
from tapir.waveform import WaveformError, crossings, read_raw

ROOT = Path(__file__).resolve().parents[1]
SENSOR = ROOT / "benches" / "sensor.spice"
CELLS = ("tapir_bias", "tapir_core")
HEADER_PARAMETERS = ("vdd", "vddd", "cs")
NGSPICE_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                            r"unable to open|no such vector|is not a valid .* line")
SIMULATION_MINUTES = 30
PAD_PROBE = "pad_probe"


# The fit loads must bracket the run's sensor and Cr at this distance or more, so the model is
# compared with the transistors at loads that it was not fitted at.
FIT_CLEARANCE = 1.5e-12

# The bias counts as settled once both of its gate lines stay within this of their value at the
# run edge, 1 to 2% of the mirror current at the output devices' gm/Id of 11.5 to 18 /V.
BIAS_SETTLED_V = 1e-3
RUN_STARTS = 0.05


class AgreementError(Exception):
    pass


def si_value(text):
    """A SPICE number such as 12p or 1.3e-11."""
    value = spice_number(text)
    if value is None:
        raise AgreementError(f"cannot read the value '{text}'")
    return value


def lead_resistance(path=SENSOR):
    """The sensor model's lead resistance, as the benches simulate it."""
    found = re.findall(r"(?im)^rlead\s+\S+\s+\S+\s+(\S+)", path.read_text())
    if len(found) != 1:
        raise AgreementError(f"{path} holds {len(found)} rlead lines, one expected")
    return si_value(found[0])


def inlined(path, skipped):
    """A deck's lines with its includes written out, less the subcircuits that signoff hands over."""
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?", line)
        if include and not skipping:
            lines += inlined((path.parent / include[1]).resolve(), skipped)[1:]
            continue
        start = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if start and start[1].lower() in skipped:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and re.match(r"(?i)^\.ends\b", line):
            skipping = False
    return lines


def without_parameters(line, names):
    """A .param line less the given names, which the corner's header sets."""
    if not re.match(r"(?i)^\.param\b", line):
        return line
    kept = [word for word in re.findall(r"\w+\s*=\s*(?:\{[^}]*\}|\S+)", line[6:])
            if word.split("=")[0].strip().lower() not in names]
    return ".param " + " ".join(kept) if kept else "*" + line


def deck(source, header, netlist, cs):
    """The bench deck as run here: signoff's cells and corner, the sensor at cs."""
    body = inlined(ROOT / source, CELLS)
    title, rest = body[0], body[1:]
    rest = [without_parameters(line, HEADER_PARAMETERS) for line in rest]
    return "\n".join([title, f'.include "{netlist}"', f'.include "{header}"', f".param cs={cs}", *rest]) + "\n"


def top_instances(lines):
    """(nodes, cell) of each subcircuit instance outside any .subckt, and (nodes, kind) of other elements.

    lines is a deck less its title line. Sources and the control block are left out.
    """
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    depth, control, found = 0, False, []
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif head == ".subckt":
            depth += 1
        elif head.startswith(".ends"):
            depth -= 1
        elif not (depth or control or head[0] in ".vi"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if head.startswith("x") and positional:
                found.append((positional[:-1], positional[-1]))
            elif positional:
                found.append((positional, f"{head[0]} {positional[-1]}"))
    return found


# Positions of run_ref and refpad among tapir_top's pins
RUN_REF, REFPAD = 3, 6


def check_pads(decks):
    """Every sensor pin, and Cr's net where it runs, must carry the same pad cells as the offset deck's pad probe.

    The model adds the probe's capacitance to every load, so a pad on a sensor pin that the probe
    lacks, or the other way round, would go uncounted or be counted twice.
    """
    def on(found, net):
        return sorted(cell for nodes, cell in found if net in nodes and cell not in ("tapir_top", "tapir_sensor"))

    found = {name: top_instances(text.splitlines()[1:]) for name, text in decks.items()}
    probe = on(found["offset"], PAD_PROBE)
    for name, instances in found.items():
        pins = [nodes[0] for nodes, cell in instances if cell == "tapir_sensor"]
        if not pins:
            raise AgreementError(f"the {name} deck has no sensor")
        # Cr's net (refpad) of every IP whose reference channel runs
        pins += [nodes[REFPAD] for nodes, cell in instances if cell == "tapir_top" and nodes[RUN_REF] != "0"]
        for pin in pins:
            if on(instances, pin) != probe:
                raise AgreementError(f"the {name} deck's sensor pin {pin} carries {on(instances, pin) or 'no pad'}, "
                                     f"the pad probe {probe or 'no pad'}")


def simulate(folder, name, text):
    """One ngspice run in its own folder, which must finish clean."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATION_MINUTES * 60)
    except FileNotFoundError:
        raise AgreementError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AgreementError(f"{name}: ngspice ran past {SIMULATION_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise AgreementError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if match := NGSPICE_ERRORS.search(log):
        raise AgreementError(f"{name}: ngspice printed '{match[0].strip()}'; see {folder / name}.log")
    if total := re.search(r"Total analysis time \(seconds\) = (\S+)", log):
        print(f"{name}: {float(total[1]):.1f} s of analysis", file=sys.stderr)


def bias_settle(folder):
    """Time from en until both bias gate lines stay within BIAS_SETTLED_V of their value at the run edge."""
    names = ["v(vdda)", "v(en)", "v(run_high)", "v(xdut_high.vbp)", "v(xdut_high.vbn)"]
    time, traces = read_raw(folder / "offset.raw", names)
    threshold = float(np.median(traces["v(vdda)"])) / 2
    enabled = crossings(time, traces["v(en)"], threshold, rising=True)
    # the run edge's start, ahead of the kick that the first charge gives the bias
    running = crossings(time, traces["v(run_high)"], RUN_STARTS * 2 * threshold, rising=True)
    if not (len(enabled) and len(running)) or running[0] <= enabled[0]:
        raise AgreementError("the offset run has no en edge ahead of its run edge")
    latest = enabled[0]
    for name in names[3:]:
        final = float(np.interp(running[0], time, traces[name]))
        before = (time < running[0]) & (np.abs(traces[name] - final) > BIAS_SETTLED_V)
        if before.any():
            latest = max(latest, float(time[np.nonzero(before)[0][-1] + 1]))
    return latest - enabled[0]


def fit_loads(figures):
    """The offset run's two sensor loads in farads, and the names that its figures give them."""
    loads = {end: figures[f"load_{end}_pf"] * 1e-12 for end in ("low", "high")}
    try:
        return loads, {end: post.load_name(load) for end, load in loads.items()}
    except WaveformError as error:
        raise AgreementError(f"offset run: {error}") from None


def check_clearance(figures, cs):
    """The fit loads must lie clear of the run's sensor and of Cr, on either side of both."""
    loads, _ = fit_loads(figures)
    for name, value in (("the run's sensor", cs), ("Cr", figures["cr_pf"] * 1e-12)):
        if not loads["low"] + FIT_CLEARANCE <= value <= loads["high"] - FIT_CLEARANCE:
            raise AgreementError(f"{name} at {value * 1e12:.3g} pF is not {FIT_CLEARANCE * 1e12:g} pF inside the "
                                 f"fit loads {loads['low'] * 1e12:g} and {loads['high'] * 1e12:g} pF")


def parameters(figures, settle, corner):
    """The model's parameter set, in SI units, from the offset run's figures."""
    loads, label = fit_loads(figures)
    values = {"corner": corner, "ip": figures["ip_ua"] * 1e-6, "in": figures["in_ua"] * 1e-6,
              "vh": figures["vh_v"], "vl": figures["vl_v"],
              "cp_up": figures["cp_up_ff"] * 1e-15, "cp_down": figures["cp_down_ff"] * 1e-15,
              "c_pad": figures["c_pad_ff"] * 1e-15, "cr": figures["cr_pf"] * 1e-12, "r_lead": lead_resistance(),
              "c_a": loads["low"], "c_b": loads["high"]}
    for point, end in (("a", "low"), ("b", "high")):
        name = label[end]
        values[f"td_rise_{point}"] = figures[f"td_rise_{name}_ns"] * 1e-9
        values[f"slope_rise_{point}"] = figures[f"slope_up_{name}_mv_ns"] * 1e6
        values[f"td_fall_{point}"] = figures[f"td_fall_{name}_ns"] * 1e-9
        values[f"slope_fall_{point}"] = figures[f"slope_down_{name}_mv_ns"] * 1e6
    # the controller's gap hardly moves with the load, so its mean serves every load
    for kind in ("high", "low"):
        values[f"gap_{kind}"] = float(np.mean([figures[f"gap_{kind}_{label[end]}_ns"] for end in ("low", "high")])) * 1e-9
    for point, end in (("a", "low"), ("b", "high")):
        values[f"dump_high_{point}"] = figures[f"dump_high_{label[end]}_fc"] * 1e-15
        values[f"dump_low_{point}"] = figures[f"dump_low_{label[end]}_fc"] * 1e-15
    values["bias_settle"] = settle
    return values


def parameter_text(values, source):
    lines = [f"# tapir model parameters at {values['corner']}, written by python3 -m tapir.agreement from {source}"]
    for name, value in values.items():
        lines.append(f"{name} {value}" if isinstance(value, str) else f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def transistor_periods(folder):
    """Mean period of each channel over its counted edges in the agreement run."""
    time, traces = read_raw(folder / "agreement.raw", ["v(vdda)", "v(osc_cr)", "v(osc_cs)"])
    threshold = float(np.median(traces["v(vdda)"])) / 2
    periods = {}
    for channel, trace in (("ref", "v(osc_cr)"), ("sense", "v(osc_cs)")):
        rising = crossings(time, traces[trace], threshold, rising=True)
        if len(rising) < 3:
            raise AgreementError(f"only {len(rising)} counted rising edges on the {channel} channel, 3 needed")
        steps = np.diff(rising)
        periods[channel] = float(np.mean(steps))
        periods[f"{channel}_spread"] = float(np.ptp(steps) / np.mean(steps))
    return periods


# Channels of the edge-time deck: the trigger's input node and the core instance of each
EDGE_CHANNELS = {
    "cr": {"node": "v(xdut_cr.cref)", "channel": "xdut_cr.xcore.x_ref"},
    "cs": {"node": "v(sense)", "channel": "xdut_cs.xcore.x_sense"},
}
GATES = ("chg_p", "chg_n", "dis_p", "dis_n")


def edge_delays(folder, thresholds):
    """Loop delay at each turn kind on Cr and on the run's sensor, and the longer of the two."""
    names = ["v(vdda)"] + [load["node"] for load in EDGE_CHANNELS.values()]
    names += [f"v({load['channel']}.{gate})" for load in EDGE_CHANNELS.values() for gate in GATES]
    time, traces = read_raw(folder / "agreement.raw", names)
    vdda = float(np.median(traces["v(vdda)"]))
    figures = {}
    for name, load in EDGE_CHANNELS.items():
        gates = {gate: traces[f"v({load['channel']}.{gate})"] for gate in GATES}
        delays = post.loop_delays(time, traces[load["node"]], gates, vdda, thresholds)
        figures[f"td_rise_{name}_ns"] = delays["high"] * 1e9
        figures[f"td_fall_{name}_ns"] = delays["low"] * 1e9
    for edge in ("rise", "fall"):
        figures[f"td_{edge}_ns"] = max(figures[f"td_{edge}_{name}_ns"] for name in EDGE_CHANNELS)
    return figures


def agreement(folder, header, netlist, corner, cs_text):
    cs = si_value(cs_text)
    decks = {name: deck(f"benches/{name}.sp", header, netlist, cs_text) for name in ("offset", "agreement")}
    check_pads(decks)
    simulate(folder / "offset", "offset", decks["offset"])
    simulate(folder / "edges", "agreement", decks["agreement"])

    try:
        figures = post.offset(folder / "offset")
    except WaveformError as error:
        raise AgreementError(f"offset run: {error}") from None
    check_clearance(figures, cs)
    values = parameters(figures, bias_settle(folder / "offset"), corner)
    loads = " and ".join(f"{figures[f'load_{end}_pf']:g} pF" for end in ("low", "high"))
    parameter_file = folder / f"tapir_{corner}.params"
    parameter_file.write_text(parameter_text(values, f"the agreement bench's run at {corner}, cs = {cs_text}, "
                                                     f"fitted on {loads}"))

    try:
        extracted = transistor_periods(folder / "edges")
        delays = edge_delays(folder / "edges", (figures["vh_v"], figures["vl_v"]))
    except WaveformError as error:
        raise AgreementError(f"agreement run: {error}") from None
    try:
        model = run_periods(compile_periods(folder), parameter_file, cs)
    except ModelError as error:
        raise AgreementError(f"model: {error}") from None
    extracted_ratio = extracted["sense"] / extracted["ref"]

    printed = {"ratio_difference_pct": abs(model["ratio"] / extracted_ratio - 1) * 100,
               "model_ratio": model["ratio"], "extracted_ratio": extracted_ratio,
               "model_period_ref_ns": model["period_ref_ns"], "extracted_period_ref_ns": extracted["ref"] * 1e9,
               "model_period_sense_ns": model["period_sense_ns"], "extracted_period_sense_ns": extracted["sense"] * 1e9,
               "extracted_period_spread_pct": max(extracted["ref_spread"], extracted["sense_spread"]) * 100,
               "bias_settle_us": values["bias_settle"] * 1e6}
    printed |= figures | delays
    return printed


def copy_parameters(run, target, note=""):
    """Copy one agreement run's parameter file into the model's folder, naming the run."""
    files = sorted(Path(run).glob("tapir_*.params"))
    if len(files) != 1:
        raise AgreementError(f"{run} holds {len(files)} parameter files, one expected")
    lines = files[0].read_text().splitlines()
    lines[0] += f" (run folder {Path(run).name}{', ' + note if note else ''})"
    lines.insert(1, "# copied here by python3 -m tapir.agreement params; do not edit")
    Path(target).write_text("\n".join(lines) + "\n")


def main(arguments):
    try:
        if arguments[:1] == ["params"]:
            if len(arguments) not in (3, 4):
                sys.exit("usage: python3 -m tapir.agreement params RUN_FOLDER OUT_FILE [NOTE]")
            copy_parameters(*arguments[1:])
            return
        needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_CS")
        if missing := [name for name in needed if not os.environ.get(name)]:
            sys.exit(f"agreement: {', '.join(missing)} not set; run it as signoff's bench agreement")
        printed = agreement(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_CS"])
    except AgreementError as error:
        sys.exit(f"agreement: {error}")
    post.print_figures(printed)


if __name__ == "__main__":
    main(sys.argv[1:])
