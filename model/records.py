"""Records too long for CI, run on the Verilog-A model fitted at each corner."""

import argparse
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from model.bench import BenchError, ngspice
from thorac import measure

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "model", "records")
FITS = os.path.join(ROOT, "build", "model", "spec", "model")
SPICEINIT = os.path.join(ROOT, "build", "model", "spice")
RUNS = os.path.join(ROOT, "build", "records")
DOC = os.path.join(ROOT, "doc", "records")

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
FREQUENCIES = [20, 40, 60, 100, 200, 400, 600, 1000, 1500, 2000]
PEAKS = [1.62, 1.98]
TAUS = [1e-3, 200e-6, 50e-6, 25e-6, 10e-6]
LOGIC = ["vdd", "rst", "en"]

# transistor check points
TURNON_CHECK = ("tt", 200)
BURSTS_CHECK = ("tt", 1.98)
BROWNOUT_CHECK = 25e-6

# what the model bench's agreement row allows between model and transistors
AGREEMENT_V = 0.04

# ngspice runs at once, one thread each
WORKERS = 3


class RecordError(Exception):
    pass


@dataclass
class Case:
    record: str
    corner: str
    name: str
    parameters: dict
    transistor: bool = False
    trace: object = None
    error: str = None
    folder: str = field(default="", init=False)

    def __post_init__(self):
        kind = "transistor" if self.transistor else "model"
        self.folder = os.path.join(RUNS, self.record, f"{self.corner}_{self.name}_{kind}")


def corner_settings():
    with open(os.path.join(ROOT, "signoff", "corners.limits.toml"), "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def fit_file(corner, name):
    path = os.path.join(FITS, corner, name)
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing; run the model bench first (make records)")
    return path


def card_value(corner, name):
    with open(fit_file(corner, "thorac_model.spice")) as handle:
        found = re.search(rf"(?m)^\+ {name}=(\S+)$", handle.read())
    if not found:
        raise RecordError(f"{corner}: the model card has no {name}")
    return float(found[1])


# Decks

def deck_lines(case, temp):
    """The record's deck with its parameters set."""
    with open(os.path.join(DECKS, f"{case.record}.spice")) as handle:
        lines = handle.read().splitlines()
    unused = set(case.parameters)

    def assign(match):
        name = match[1]
        if name not in case.parameters:
            return match[0]
        unused.discard(name)
        return f"{name}={case.parameters[name]:g}"

    for index, line in enumerate(lines):
        if line.startswith(".param "):
            lines[index] = re.sub(r"(\w+)=(\S+)", assign, line)
        elif line.startswith(".temp "):
            lines[index] = f".temp {temp:g}"
    if unused:
        raise RecordError(f"{case.record}.spice has no parameter {', '.join(sorted(unused))}")
    return lines


def on_transistors(lines, corner):
    """The same deck on the transistors: the corner's device models, the
    blocks as the model bench simulated them, and the top netlist."""
    loader = next(index for index, line in enumerate(lines) if line.startswith("pre_osdi"))
    del lines[loader - 1:loader + 2]
    lines = [line for line in lines if line != ".include thorac_model.spice"]
    # the header sets vdd and .temp for the corner, and the deck's own lines
    # come after it, so they win
    lines[1:1] = [f'.include "{fit_file(corner, "header.spice")}"',
                  f'.include "{fit_file(corner, "cells.spice")}"',
                  f'.include "{os.path.join(ROOT, "spice", "thorac_por.spice")}"']
    lines = [re.sub(r"^NDUT (.*) thorac_model$", r"XDUT \1 thorac_por", line) for line in lines]
    lines[0] = lines[0].replace("Verilog-A model", "transistors")
    return lines


def simulate(case, corners):
    shutil.rmtree(case.folder, ignore_errors=True)
    os.makedirs(case.folder)
    try:
        lines = deck_lines(case, corners[case.corner]["temp"])
        if case.transistor:
            lines = on_transistors(lines, case.corner)
        else:
            for name in ("thorac_model.spice", "thorac_por.osdi"):
                shutil.copy(fit_file(case.corner, name), case.folder)
        deck = os.path.join(case.folder, f"{case.record}.spice")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        ngspice(deck, case.folder)
        case.trace = measure.read_wrdata(os.path.join(case.folder, f"{case.record}.txt"), LOGIC)
    except (BenchError, RecordError, measure.MeasureError) as error:
        case.error = str(error)
    return case


# Turn-on voltage against frequency

def turnon_cases(corners):
    cases = [Case("turnon", corner, f"{frequency}hz", {"vdd": corners[corner]["vdd"], "frequency": frequency})
             for corner in CORNERS for frequency in FREQUENCIES]
    corner, frequency = TURNON_CHECK
    cases.append(Case("turnon", corner, f"{frequency}hz", {"vdd": corners[corner]["vdd"], "frequency": frequency},
                      transistor=True))
    return cases


def turn_on(case):
    """(supply at the first enable after a reset, fault or None)."""
    if case.error:
        return None, "simulation failed"
    found = measure.turn_on(case.trace)
    if found is None:
        return None, "no enable"
    faults = measure.sequence_faults(case.trace)
    return found[1], faults[0] if faults else None


def cell(value, fault, unit="V", digits=4):
    text = "" if value is None else f"{value:.{digits}f}" + (f" {unit}" if unit != "V" else "")
    return ", ".join(part for part in (text, fault) if part)


def frequency_label(frequency):
    return f"{frequency / 1000:g} kHz" if frequency >= 1000 else f"{frequency} Hz"


def turnon_record(cases, corners):
    found = {(case.corner, case.name, case.transistor): turn_on(case) for case in cases}
    lines = header("turnon", "Turn-on voltage against harvester frequency", corners)
    lines += [
        "The turn-on voltage is the supply at the first EN rise after a RST rise, on the first rising "
        "half-cycle of the standard harvester (1 kOhm and 10 uF in series, 10 nF storage, 20 kOhm load) "
        "at the corner's harvester peak.",
        "",
        "| Frequency | " + " | ".join(corner + " (V)" for corner in CORNERS) + " |",
        "|---" * (len(CORNERS) + 1) + "|",
    ]
    for frequency in FREQUENCIES:
        row = [cell(*found[(corner, f"{frequency}hz", False)]) for corner in CORNERS]
        lines.append(f"| {frequency_label(frequency)} | " + " | ".join(row) + " |")

    corner, frequency = TURNON_CHECK
    model_case, transistor_case = pair(cases, corner, f"{frequency}hz")
    model, _ = found[(corner, f"{frequency}hz", False)]
    transistor, fault = found[(corner, f"{frequency}hz", True)]
    lines += ["", "## Check against the transistors", ""]
    lines.append(f"At {corner} and {frequency_label(frequency)} the same deck on the transistors "
                 f"(extracted detector and delay, the other blocks as schematics) gives "
                 f"{cell(transistor, fault)} V.")
    if model is not None and transistor is not None:
        difference = model - transistor
        lines.append(f"The model turns on at {model:.4f} V, {difference * 1e3:+.1f} mV from the transistors.")
        if abs(difference) > AGREEMENT_V:
            lines.append(f"This is more than the {AGREEMENT_V * 1e3:.0f} mV that the model bench allows "
                         "at 60 Hz and 1 kHz.")
        model_rise, transistor_rise = measure.turn_on(model_case.trace)[0], measure.turn_on(transistor_case.trace)[0]
        shift = (model_rise - transistor_rise) * 1e6
        lines.append(f"Its EN rises {abs(shift):.1f} us {'later' if shift > 0 else 'earlier'} than the transistors', "
                     f"and its RST pulse peaks at {reset_peak(model_case.trace):.3f} V against "
                     f"{reset_peak(transistor_case.trace):.3f} V.")
    else:
        lines.append("No difference can be given, because one of the two runs did not turn on.")
    lines += ["", "![Model and transistors at the check point](check_turnon.png)",
              "", "![Turn-on voltage against frequency](turnon_frequency.png)", ""]
    write(os.path.join(DOC, "turnon_frequency.md"), lines)

    plot_turnon(found)
    if not model_case.error and not transistor_case.error:
        windows = [(0, 0.5 / frequency)]
        rises = [measure.turn_on(case.trace) for case in (model_case, transistor_case)]
        if all(rises):
            times = [rise[0] for rise in rises]
            windows.append((min(times) - 10e-6, max(times) + 10e-6))
        plot_check("check_turnon.png", f"Turn-on at {corner}, {frequency_label(frequency)}",
                   "records-turnon", model_case.trace, transistor_case.trace, windows)


def reset_peak(trace):
    """Highest RST in the first reset pulse."""
    edges = measure.edges(trace, "rst")
    rise = next(at for at, direction, _ in edges if direction > 0)
    fall = next((at for at, direction, _ in edges if direction < 0 and at > rise), trace.time[-1])
    return max(value for time, value in zip(trace.time, trace["rst"]) if rise <= time <= fall)


def pair(cases, corner, name):
    """The model's and the transistors' run of one case."""
    found = {case.transistor: case for case in cases if (case.corner, case.name) == (corner, name)}
    return found[False], found[True]


def plot_turnon(found):
    figure, axes = pyplot().subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        points = [(frequency, found[(corner, f"{frequency}hz", False)][0]) for frequency in FREQUENCIES]
        points = [(frequency, value) for frequency, value in points if value is not None]
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("Harvester frequency (Hz)")
    axes.set_ylabel("Turn-on voltage (V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Turn-on voltage, Verilog-A model fitted at each corner", fontsize=10)
    finish(figure, "turnon_frequency.png", "records-turnon")


# Bursts

def bursts_cases(corners):
    cases = [Case("bursts", corner, f"{peak:g}v", {"vdd": peak}) for corner in CORNERS for peak in PEAKS]
    corner, peak = BURSTS_CHECK
    cases.append(Case("bursts", corner, f"{peak:g}v", {"vdd": peak}, transistor=True))
    return cases


def burst_figures(trace, window):
    """Supply at the RST rise, the EN rise and the EN fall in one burst and
    its gap, and the breaches of the sequence there."""
    start, stop, gap_stop = window
    inside = [index for index, time in enumerate(trace.time) if start <= time <= gap_stop]
    part = measure.Trace([trace.time[index] for index in inside],
                         {name: [trace[name][index] for index in inside] for name in LOGIC})
    try:
        faults = measure.sequence_faults(part, [window])
    except measure.MeasureError as error:
        faults = [str(error)]
    resets = [vdd for _, direction, vdd in measure.edges(part, "rst") if direction > 0]
    enables = [(at, vdd) for at, direction, vdd in measure.edges(part, "en") if direction > 0]
    falls = [vdd for at, direction, vdd in measure.edges(part, "en")
             if direction < 0 and enables and at > enables[0][0]]
    return (resets[0] if resets else None, enables[0][1] if enables else None,
            falls[0] if falls else None, faults)


def bursts_record(cases, corners):
    windows = measure.burst_windows(3, 2e-3, 2e-3)
    found = {}
    for case in cases:
        for number, window in enumerate(windows, 1):
            key = (case.corner, case.name, case.transistor, number)
            found[key] = None if case.error else burst_figures(case.trace, window)

    def volts(value, missing):
        return missing if value is None else f"{value:.3f}"

    def sequence(faults):
        return "right" if not faults else "wrong: " + ", ".join(faults)

    lines = header("bursts", "Supply at the reset and enable edges on three bursts", corners)
    lines += [
        "The harvester of the bursts bench runs two 1 kHz cycles and rests for 2 ms, three times, "
        "and the 20 kOhm load takes the supply under 0.1 V in each gap. The harvester peak is "
        "in the second column "
        "(the corner's own peak is "
        + ", ".join(f"{corners[c]['vdd']:g} V at {c}" for c in CORNERS) + "). "
        "A sequence is right when RST rises before EN, RST is low and EN high at the burst's peak, "
        f"and both are low when the supply falls through {measure.BROWNOUT_VDD} V in the gap. "
        f"Edges are not judged below a supply of {measure.VALID_VDD} V.",
        "",
        "| Corner | Peak (V) | Burst | VDD at RST rise (V) | VDD at EN rise (V) | VDD at EN fall (V) | Sequence |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for peak in PEAKS:
            for number in range(1, len(windows) + 1):
                figures = found[(corner, f"{peak:g}v", False, number)]
                if figures is None:
                    lines.append(f"| {corner} | {peak:g} | {number} | simulation failed | | | |")
                    continue
                reset, enable, fall, faults = figures
                lines.append(f"| {corner} | {peak:g} | {number} | {volts(reset, 'no reset')} | "
                             f"{volts(enable, 'no enable')} | {volts(fall, 'no fall')} | {sequence(faults)} |")

    corner, peak = BURSTS_CHECK
    lines += ["", "## Check against the transistors", "",
              f"The same deck at {corner} and {peak:g} V on the transistors (extracted detector and delay, "
              "the other blocks as schematics) gives the following, with the model's figure minus "
              "the transistors' in mV.",
              "",
              "| Burst | VDD at RST rise (V) | VDD at EN rise (V) | VDD at EN fall (V) | Sequence |",
              "|---|---|---|---|---|"]
    for number in range(1, len(windows) + 1):
        transistor = found[(corner, f"{peak:g}v", True, number)]
        model = found[(corner, f"{peak:g}v", False, number)]
        if transistor is None:
            lines.append(f"| {number} | simulation failed | | | |")
            continue
        row = []
        for index, missing in ((0, "no reset"), (1, "no enable"), (2, "no fall")):
            text = volts(transistor[index], missing)
            if model is not None and model[index] is not None and transistor[index] is not None:
                text += f" ({(model[index] - transistor[index]) * 1e3:+.1f} mV)"
            row.append(text)
        lines.append(f"| {number} | " + " | ".join(row) + f" | {sequence(transistor[3])} |")
    lines += ["", "![Model and transistors at the check point](check_bursts.png)", ""]
    write(os.path.join(DOC, "bursts.md"), lines)

    model_case, transistor_case = pair(cases, corner, f"{peak:g}v")
    if not model_case.error and not transistor_case.error:
        # the whole run, then the first burst's turn-on and brown-out
        windows = [(0, 12e-3)]
        edges = measure.edges(model_case.trace, "en")
        rise = next((at for at, direction, _ in edges if direction > 0), None)
        fall = next((at for at, direction, _ in edges if direction < 0), None)
        windows += [(at - 15e-6, at + 10e-6) for at in (rise, fall) if at is not None]
        plot_check("check_bursts.png", f"Bursts at {corner}, {peak:g} V peak", "records-bursts",
                   model_case.trace, transistor_case.trace, windows)


# Brown-out delay against the collapse time constant

def brownout_cases(corners):
    cases = [Case("brownout", corner, f"{tau * 1e6:g}us", {"vdd": corners[corner]["vdd"], "tau": tau})
             for corner in CORNERS for tau in TAUS]
    cases += [Case("brownout", corner, f"{BROWNOUT_CHECK * 1e6:g}us",
                   {"vdd": corners[corner]["vdd"], "tau": BROWNOUT_CHECK}, transistor=True)
              for corner in CORNERS]
    return cases


def brownout_delay(case, vsd):
    """(delay in us, fault or None), as the transistor record judges a run."""
    if case.error:
        return None, "simulation failed"
    if measure.turn_on(case.trace) is None:
        return None, "no enable"
    try:
        windows = measure.collapse_windows(case.trace)
        faults = measure.sequence_faults(case.trace, windows)
    except measure.MeasureError as error:
        return None, str(error)
    low = any("enable is not low" in fault for fault in faults)
    others = [fault for fault in faults if "enable is not low" not in fault]
    try:
        delay = measure.brownout_delay(case.trace, windows, vsd)
    except measure.MeasureError as error:
        delay = None
        if not low:
            others.insert(0, str(error))
    notes = (["EN high at 0.25 V"] if low else []) + others
    return delay, ", ".join(notes) if notes else None


def enable_fall(case):
    """Supply at the first EN fall after the collapse begins."""
    if case.error:
        return "none"
    try:
        start = measure.collapse_windows(case.trace)[0][1]
    except measure.MeasureError:
        return "none"
    falls = [vdd for at, direction, vdd in measure.edges(case.trace, "en") if direction < 0 and at >= start]
    return f"{falls[0]:.3f}" if falls else "none"


def tau_label(tau):
    return f"{tau * 1e3:g} ms" if tau >= 1e-3 else f"{tau * 1e6:g} us"


def transistor_table():
    """The brown-out delays on the transistors, from the record of `make brownout-record`."""
    path = os.path.join(DOC, "brownout_transistors.md")
    if not os.path.exists(path):
        raise RecordError(f"{path}: no such file; run `make brownout-record` first")
    with open(path) as handle:
        text = handle.read()
    rows, names = {}, None
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if names is None:
            names = cells
        elif not set(cells[0]) <= set("-"):
            rows[cells[0]] = dict(zip(names, cells))
    if set(rows) != set(CORNERS):
        raise RecordError(f"{path}: the table has corners {sorted(rows)}, expected {sorted(CORNERS)}")
    return rows


def number(text):
    found = re.match(r"([0-9.]+) us$", text)
    return float(found[1]) if found else None


def brownout_record(cases, corners):
    vsd = {corner: card_value(corner, "vsd") for corner in CORNERS}
    found = {(case.corner, case.name, case.transistor): brownout_delay(case, vsd[case.corner]) for case in cases}
    table = transistor_table()

    lines = header("brownout", "Brown-out delay against the collapse time constant", corners)
    lines += [
        "The brown-out delay runs from VDD falling through V_sd to EN falling through half the supply, "
        "on one exponential collapse from the corner's harvester peak (the collapse bench's supply, "
        "10 Ohm into 10 nF, harvester pins at rest). V_sd is the model's own, the supply at the EN "
        "fall on the 0.1 mV/us ramp of the model bench's characterisation. "
        f"A collapse that outruns the brown-out path leaves EN high at {measure.BROWNOUT_VDD} V "
        "and is listed as such.",
        "",
        "| Corner | V_sd (V) | " + " | ".join(tau_label(tau) for tau in TAUS) + " |",
        "|---|---|" + "---|" * len(TAUS),
    ]
    for corner in CORNERS:
        row = [cell(*found[(corner, f"{tau * 1e6:g}us", False)], unit="us", digits=3) for tau in TAUS]
        lines.append(f"| {corner} | {vsd[corner]:.4f} | " + " | ".join(row) + " |")

    label = tau_label(BROWNOUT_CHECK)
    lines += ["", "## Check against the transistors", "",
              f"The transistor record (brownout_transistors.md) gives the transistors' delays "
              "from `make brownout-record`, with the extracted detector and delay and V_sd from the "
              f"shutdown bench. At {label} the same deck as above was also run on the transistors here, "
              "from the model's V_sd, with the blocks as the model bench simulated them.",
              "",
              "| Corner | V_sd, transistor record (V) | Transistor record | Transistors here | Model | "
              "Model minus transistor record | Model minus transistors here | VDD at EN fall, model / transistors here (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        model_case, transistor_case = pair(cases, corner, f"{BROWNOUT_CHECK * 1e6:g}us")
        model, model_fault = found[(corner, model_case.name, False)]
        here, here_fault = found[(corner, model_case.name, True)]
        noted = table[corner][label]

        def difference(other):
            return f"{model - other:+.3f} us" if model is not None and other is not None else "none"

        falls = " / ".join(enable_fall(case) for case in (model_case, transistor_case))
        lines.append(f"| {corner} | {table[corner]['V_sd (V)']} | {noted} | {cell(here, here_fault, 'us', 3)} | "
                     f"{cell(model, model_fault, 'us', 3)} | {difference(number(noted))} | {difference(here)} | {falls} |")
    ratios = []
    for corner in CORNERS:
        model, _ = found[(corner, f"{BROWNOUT_CHECK * 1e6:g}us", False)]
        here, _ = found[(corner, f"{BROWNOUT_CHECK * 1e6:g}us", True)]
        if model is not None and here is not None:
            ratios.append(model / here)
    if ratios:
        lines += ["", f"At {label} the model's delay is {min(ratios):.0%} to {max(ratios):.0%} of the "
                  "transistors' here."]

    # every time constant against the transistor record
    lines += ["", "The model's delay minus the transistor record's at every time constant:", "",
              "| Corner | " + " | ".join(tau_label(tau) for tau in TAUS) + " |",
              "|---|" + "---|" * len(TAUS)]
    for corner in CORNERS:
        row = []
        for tau in TAUS:
            model, fault = found[(corner, f"{tau * 1e6:g}us", False)]
            noted = table[corner][tau_label(tau)]
            if model is not None and number(noted) is not None:
                row.append(f"{model - number(noted):+.3f} us")
            else:
                row.append(f"model {cell(model, fault, 'us', 3)}, transistor record {noted}")
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    lines += ["", "![Model and transistors at the check point](check_brownout.png)",
              "", "![Brown-out delay against the collapse time constant](brownout_delay.png)", ""]
    write(os.path.join(DOC, "brownout_delay.md"), lines)

    plot_brownout(found, table)
    pairs = []
    for corner in CORNERS:
        model_case, transistor_case = pair(cases, corner, f"{BROWNOUT_CHECK * 1e6:g}us")
        if not model_case.error and not transistor_case.error:
            pairs.append((corner, vsd[corner], model_case.trace, transistor_case.trace))
    if pairs:
        plot_brownout_check(pairs)


def plot_brownout(found, table):
    figure, axes = pyplot().subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        points = [(tau * 1e6, found[(corner, f"{tau * 1e6:g}us", False)][0]) for tau in TAUS]
        points = [(tau, delay) for tau, delay in points if delay is not None]
        line, = axes.plot([p[0] for p in points], [p[1] for p in points], marker="o",
                          label=f"{corner}, model")
        noted = [(tau * 1e6, number(table[corner][tau_label(tau)])) for tau in TAUS]
        noted = [(tau, delay) for tau, delay in noted if delay is not None]
        axes.plot([p[0] for p in noted], [p[1] for p in noted], marker="x", linestyle="--",
                  color=line.get_color(), label=f"{corner}, transistors (make brownout-record)")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("Collapse time constant (us)")
    axes.set_ylabel("Brown-out delay (us)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Brown-out delay, Verilog-A model fitted at each corner", fontsize=10)
    finish(figure, "brownout_delay.png", "records-brownout",
           "transistors from make brownout-record (extracted detector and delay)")


def plot_brownout_check(pairs):
    figure, panels = pyplot().subplots(len(pairs), 1, figsize=(6.4, 2.4 * len(pairs)), squeeze=False)
    for axes, (corner, vsd, model, transistor) in zip(panels[:, 0], pairs):
        cross = next(time for time, direction in measure.crossings(model.time, model["vdd"], vsd) if direction < 0)
        draw_nodes(axes, model, transistor, cross - 5e-6, cross + 8e-6)
        axes.set_title(f"{corner}, {tau_label(BROWNOUT_CHECK)} collapse", fontsize=9)
    panels[-1, 0].set_xlabel("Time (us)")
    panels[0, 0].legend(fontsize=7, ncol=2)
    finish(figure, "check_brownout.png", "records-brownout", "model solid, " + TRANSISTORS + ", dashed")


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


COLOURS = {"vdd": "tab:blue", "rst": "tab:red", "en": "tab:green"}
TRANSISTORS = "transistors: extracted detector and delay, other blocks schematic"


def draw_nodes(axes, model, transistor, start, stop):
    for trace, style, source in ((model, "-", "model"), (transistor, "--", "transistors")):
        inside = [index for index, time in enumerate(trace.time) if start <= time <= stop]
        time = [trace.time[index] * 1e6 for index in inside]
        for name in LOGIC:
            axes.plot(time, [trace[name][index] for index in inside], style, color=COLOURS[name],
                      linewidth=1.0, label=f"{name.upper()}, {source}")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)


def plot_check(name, title, target, model, transistor, windows):
    figure, panels = pyplot().subplots(len(windows), 1, figsize=(6.4, 2.6 * len(windows)), squeeze=False)
    for axes, (start, stop) in zip(panels[:, 0], windows):
        draw_nodes(axes, model, transistor, start, stop)
    panels[0, 0].set_title(f"{title}: Verilog-A model (solid) and transistors (dashed)", fontsize=9)
    panels[-1, 0].set_xlabel("Time (us)")
    panels[0, 0].legend(fontsize=7, ncol=2)
    finish(figure, name, target, TRANSISTORS)


def finish(figure, name, target, note=""):
    figure.text(0.01, 0.005, f"make {target}" + (f", {note}" if note else ""), fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(os.path.join(DOC, name), dpi=90)
    pyplot().close(figure)


# Documents

def header(record, title, corners):
    command = f"make records-{record}"
    settings = [f"{name} ({corners[name]['vdd']:g} V harvester peak, {corners[name]['temp']:g} C)" for name in CORNERS]
    return [f"<!-- Generated by `{command}` (python3 -m model.records {record}); do not edit. -->",
            f"# {title}", "",
            f"Made by `{command}` on the Verilog-A model (model/thorac_por.va). Every figure at a corner "
            "comes from the model with the parameters fitted at that corner by "
            "`signoff sim signoff/thorac.toml model`, run at each row's corners. "
            f"The corners are {', '.join(settings[:-1])} and {settings[-1]}.",
            ""]


def write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")


RECORDS = {
    "turnon": (turnon_cases, turnon_record),
    "bursts": (bursts_cases, bursts_record),
    "brownout": (brownout_cases, brownout_record),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS))
    options = parser.parse_args(argv)
    try:
        if not os.path.isfile(os.path.join(SPICEINIT, ".spiceinit")):
            raise RecordError(f"{SPICEINIT}/.spiceinit is missing; run the model bench first (make records)")
        os.environ["SPICE_USERINIT_DIR"] = SPICEINIT
        corners = corner_settings()
        for corner in CORNERS:
            for name in ("thorac_model.spice", "thorac_por.osdi", "header.spice", "cells.spice"):
                fit_file(corner, name)
        os.makedirs(DOC, exist_ok=True)

        cases = {record: RECORDS[record][0](corners) for record in options.records}
        # the transistor runs are the long ones, so they start first
        queue = sorted((case for group in cases.values() for case in group), key=lambda case: not case.transistor)
        with ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(lambda case: simulate(case, corners), queue))

        failed = [case for case in queue if case.error]
        for record in options.records:
            RECORDS[record][1](cases[record], corners)
            print(f"records {record}: {os.path.relpath(DOC, ROOT)}/")
    except (RecordError, measure.MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for case in failed:
        print(f"records: {case.record} {case.corner} {case.name}: {case.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
