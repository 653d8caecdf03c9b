"""Trim choice over mismatch samples at tt. Writes doc/records/trim_record.md and doc/trim_record.png."""

import argparse
import glob
import math
import os
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from thorac.measure import MeasureError, read_wrdata, turn_on  # noqa: E402

CONFIG = "doc/trim_record.toml"
BENCH = "trim_record"
CORNER = "tt"
SAMPLES = 100
SEED = 1
OUT = "build/trim_record"
RECORD = "doc/records/trim_record.md"
PLOT = "doc/trim_record.png"
LOGIC = ["vdd", "rst", "en"]

# an untrimmed sample's repeated turn-on must agree this closely
REPEAT_V = 1e-9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)


class RecordError(Exception):
    pass


@dataclass
class Sample:
    seed: int
    rule_v: float
    trip_v: float
    trim: bool
    untrimmed_v: float
    chosen_v: float


@dataclass
class Spread:
    mean: float
    sigma: float
    lowest: float
    highest: float


# Reading the runs

def read_figures(path):
    """The `name = number` lines of an ngspice log, as a dict."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: {name} is not a number: {text!r}")
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {name} is not finite")
            if name in found:
                raise RecordError(f"{path}:{number}: {name} printed twice")
            found[name] = value
    return found


def read_seed(path):
    if not os.path.exists(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        match = SEED_LINE.search(handle.read())
    if not match:
        raise RecordError(f"{path}: no seed option")
    return int(match.group(1))


def read_turn_on(path):
    try:
        result = turn_on(read_wrdata(path, LOGIC))
    except MeasureError as error:
        raise RecordError(str(error))
    if result is None:
        raise RecordError(f"{path}: no enable rise after a reset rise")
    return result[1]


def read_sample(folder):
    figures = read_figures(os.path.join(folder, "run.log"))
    for name in ("rule_v", "trip_v", "vgate_trip_v", "trim"):
        if name not in figures:
            raise RecordError(f"{folder}: no {name} in run.log")
    rule, trip = figures["rule_v"], figures["trip_v"]
    if figures["trim"] not in (0, 1):
        raise RecordError(f"{folder}: trim is {figures['trim']:g}, not 0 or 1")
    trim = figures["trim"] == 1
    if trim != (trip < rule):
        raise RecordError(f"{folder}: trim {int(trim)} does not follow the rule for a trip of {trip:.4f} V")
    if figures["vgate_trip_v"] > trip / 2:
        raise RecordError(f"{folder}: VGATE was high at the trip, so the detector was held off")

    untrimmed = read_turn_on(os.path.join(folder, "trim_untrimmed.txt"))
    chosen = read_turn_on(os.path.join(folder, "trim_chosen.txt"))
    if not trim and abs(chosen - untrimmed) > REPEAT_V:
        raise RecordError(f"{folder}: the repeated untrimmed turn-on moved from {untrimmed:.6f} V to "
                          f"{chosen:.6f} V, so the mismatch draw changed")
    return Sample(read_seed(os.path.join(folder, "run.sp")), rule, trip, trim, untrimmed, chosen)


def read_run(out, count):
    folders = sorted(glob.glob(os.path.join(out, "spec", BENCH, f"{CORNER}_sample_*")))
    if len(folders) != count:
        raise RecordError(f"{out}: {len(folders)} sample runs, expected {count}")
    samples = sorted((read_sample(folder) for folder in folders), key=lambda sample: sample.seed)
    if len({sample.seed for sample in samples}) != count:
        raise RecordError(f"{out}: two samples share a seed")
    if len({sample.rule_v for sample in samples}) != 1:
        raise RecordError(f"{out}: the samples used different rules")
    return samples


def spread(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} values, too few for a sigma")
    return Spread(statistics.mean(values), statistics.stdev(values), min(values), max(values))


def read_nominal_trip(out, bench):
    folder = os.path.join(out, "spec", bench, CORNER)
    figures = read_figures(os.path.join(folder, "run.log"))
    if "trip_v" not in figures:
        raise RecordError(f"{folder}: no trip_v in run.log")
    return figures["trip_v"]


# Simulation

def simulate(command, log):
    print(" ".join(command), flush=True)
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(log) as handle:
            tail = handle.read().splitlines()[-5:]
        raise RecordError(f"{command[2]} {command[3]} exited with {status}:\n" + "\n".join(tail))


def sample_command(count, jobs):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--schematic", "--samples", str(count),
            "--seed", str(SEED), "-j", str(jobs), "--out", OUT]


def nominal_commands():
    return [["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--schematic", "--samples", "0",
             "-j", "1", "--out", OUT + "_nominal"],
            ["signoff", "sim", "signoff/thorac_detector.toml", "detector_trip", "--corner", CORNER,
             "--schematic", "--samples", "0", "-j", "1", "--out", OUT + "_detector"]]


# Record

def volts(value):
    return f"{value:.4f}"


def spread_row(label, found):
    return (f"| {label} | {volts(found.mean)} | {found.sigma * 1e3:.1f} | {volts(found.lowest)} "
            f"| {volts(found.highest)} |")


def write_record(samples, command, jobs, minutes, macro_trip, detector_trip):
    rule = samples[0].rule_v
    trimmed = sum(1 for sample in samples if sample.trim)
    trip = spread([sample.trip_v for sample in samples])
    untrimmed = spread([sample.untrimmed_v for sample in samples])
    chosen = spread([sample.chosen_v for sample in samples])
    seeds = f"{samples[0].seed} to {samples[-1].seed}"
    lines = [
        "<!-- Generated by `make trim-record` (doc/trim_record.py); do not edit. -->",
        "# Trim choice over mismatch samples",
        "",
        f"TRIM is a strap, set per die after test. Its rule is to tie TRIM high when the untrimmed DC trip "
        f"is under {rule:.2f} V. TRIM high switches five more copy units into the detector and raises its "
        f"trip. This record applies that rule to "
        f"{len(samples)} mismatch samples at tt (1.8 V harvester peak, 27 C) and compares the 1 kHz turn-on "
        f"before and after.",
        "",
        f"The run is `{' '.join(command)}`, which took {minutes:.1f} minutes with {jobs} runs at a time. "
        f"signoff gives each sample its own ngspice seed ({seeds} here, from `--seed {SEED}`) and draws the "
        f"kit's device mismatch from it. Every block is its schematic (rectifier, detector, delay, shutdown "
        f"detector and logic), because of `--schematic`. signoff draws mismatch on extracted netlists too, "
        f"but none are used here.",
        "",
        "## Method",
        "",
        "Each sample is one ngspice run of benches/trim_record.spice with three transients, so the trip, "
        "the choice and both turn-ons see the same mismatch draw.",
        "",
        "1. The macro's supply is driven through 10 Ohm with the harvester at rest and TRIM low, and it "
        "rises at 0.1 mV/us from 0.3 V. The DC trip is the supply at which the macro's own TRIG_N falls "
        "through half the supply. VGATE must still be low there, and the transient stops just after.",
        "2. The 1 kHz turn-on with TRIM low, on the first rising half-cycle of the standard harvester "
        "(1 kOhm and 10 uF in series, 10 nF storage, 20 kOhm load).",
        f"3. The same turn-on with TRIM set by the rule, high when the trip of step 1 is under {rule:.2f} V.",
        "",
        "The turn-on is the supply at the first EN rise through half the supply that follows an RST rise. "
        "The turn-ons step at most 20 ns and the ramp at most 100 ns. A sample left untrimmed runs step 3 "
        f"again with TRIM low, and every such sample gave the untrimmed turn-on back to within "
        f"{REPEAT_V * 1e9:g} nV, which shows that the draw is kept across `alterparam` and `reset`.",
        "",
        f"Without mismatch the macro's detector trips at {volts(macro_trip)} V on this ramp, and the "
        f"detector alone trips at {volts(detector_trip)} V on its trip bench (`signoff sim "
        f"signoff/thorac_detector.toml detector_trip --corner tt --schematic --samples 0`).",
        "",
        "## Results",
        "",
        f"{trimmed} of {len(samples)} samples had a trip under {rule:.2f} V and were trimmed. Sigma is the "
        f"sample standard deviation.",
        "",
        "| Quantity | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |",
        "|---|---|---|---|---|",
        spread_row("DC trip, TRIM low", trip),
        spread_row("1 kHz turn-on, TRIM low", untrimmed),
        spread_row("1 kHz turn-on, TRIM by the rule", chosen),
        "",
        f"![1 kHz turn-on with TRIM low and by the rule]({os.path.relpath(PLOT, os.path.dirname(RECORD))})",
        "",
        "## Samples",
        "",
        "| Seed | DC trip (V) | TRIM | Turn-on, TRIM low (V) | Turn-on, by the rule (V) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {sample.seed} | {volts(sample.trip_v)} | {'high' if sample.trim else 'low'} "
              f"| {volts(sample.untrimmed_v)} | {volts(sample.chosen_v)} |" for sample in samples]
    with open(os.path.join(ROOT, RECORD), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return trip, untrimmed, chosen, trimmed


def write_plot(samples):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    untrimmed = [sample.untrimmed_v for sample in samples]
    chosen = [sample.chosen_v for sample in samples]
    low = math.floor(min(untrimmed + chosen) * 100) / 100
    high = math.ceil(max(untrimmed + chosen) * 100) / 100
    bins = [low + 0.01 * step for step in range(round((high - low) / 0.01) + 1)]

    figure, axes = pyplot.subplots(figsize=(5, 3))
    axes.hist(untrimmed, bins=bins, histtype="step", linewidth=1.5, label="TRIM low")
    axes.hist(chosen, bins=bins, histtype="stepfilled", alpha=0.4, label="TRIM by the rule")
    axes.set_xlabel("1 kHz turn-on (V)")
    axes.set_ylabel("Samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{len(samples)} mismatch samples, tt, schematic", fontsize=9)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "make trim-record", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(ROOT, PLOT), dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples")
    options = parser.parse_args(argv)
    os.chdir(ROOT)

    try:
        for command in nominal_commands():
            simulate(command, command[command.index("--out") + 1] + ".log")
        macro_trip = read_nominal_trip(OUT + "_nominal", BENCH)
        detector_trip = read_nominal_trip(OUT + "_detector", "detector_trip")

        command = sample_command(options.samples, options.jobs)
        start = time.monotonic()
        simulate(command, OUT + ".log")
        minutes = (time.monotonic() - start) / 60
        samples = read_run(OUT, options.samples)

        trip, untrimmed, chosen, trimmed = write_record(samples, command, options.jobs, minutes,
                                                        macro_trip, detector_trip)
        write_plot(samples)
    except RecordError as error:
        print(f"trim record: {error}", file=sys.stderr)
        return 1

    for label, found in (("trip, TRIM low", trip), ("turn-on, TRIM low", untrimmed),
                         ("turn-on, by the rule", chosen)):
        print(f"{label}: mean {found.mean:.4f} V, sigma {found.sigma * 1e3:.1f} mV, "
              f"{found.lowest:.4f} to {found.highest:.4f} V")
    print(f"{trimmed} of {len(samples)} trimmed; {minutes:.1f} minutes; wrote {RECORD} and {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
