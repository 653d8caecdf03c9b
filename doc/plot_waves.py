"""Draw doc/bursts.png, doc/step.png and doc/turnon.png from the bench runs that `make plots` leaves in build/plots/."""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from thorac.measure import MeasureError, edges, lasting_enable, overlaps, read_wrdata, step_figures, turn_on  # noqa: E402

CONFIG = "signoff/thorac.toml"
SIGNALS = ["vdd", "rst", "en"]
CORNERS = [("tt", "1.8 V, 27 °C"), ("ss_cold", "1.62 V, 0 °C"), ("ff_hot", "1.98 V, 70 °C")]

# VDD is drawn wide and pale so that EN, which follows it once enabled, stays visible on top
STYLE = {
    "vdd": dict(label="VDD", color="#b0b0b0", linewidth=3.2, zorder=1),
    "rst": dict(label="RST", color="#d62728", linewidth=1.2, zorder=3),
    "en": dict(label="EN", color="#1f77b4", linewidth=1.2, zorder=2),
}


class MissingRun(Exception):
    pass


def run_file(runs, bench, corner, name):
    folder = os.path.relpath(os.path.join(runs, bench), ROOT)
    path = os.path.join(runs, bench, "spec", bench, corner, name)
    if not os.path.exists(path):
        raise MissingRun(
            f"{os.path.relpath(path, ROOT)} is missing. `make plots` writes it with "
            f"`signoff sim {CONFIG} {bench} --out {folder}` at {corner}, so see {folder}.log.")
    return path


def load(runs, bench, corner, name):
    return read_wrdata(run_file(runs, bench, corner, name), SIGNALS)


def netlist_note(runs, bench, corner):
    """Which blocks the run simulated from their extracted layout, from its cells.spice."""
    path = run_file(runs, bench, corner, "cells.spice")
    extracted, schematic = [], []
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\* (thorac_\w+)(, extracted)?", line)
            if found:
                (extracted if found.group(2) else schematic).append(found.group(1))
    if not extracted:
        return "Every block simulated from its schematic."
    words = "Extracted layout of " + " and ".join(extracted)
    if schematic:
        words += ", schematic of " + ", ".join(schematic)
    return words + "."


def source_line(figure, command, note):
    figure.text(0.01, 0.008, f"{command}\n{note}", fontsize=6.5, color="#707070", ha="left", va="bottom",
                linespacing=1.3)


def draw(axes, trace, scale, start=None, stop=None):
    time = trace.time
    first = 0 if start is None else max(0, next(i for i, t in enumerate(time) if t >= start) - 1)
    last = len(time) if stop is None else next((i for i, t in enumerate(time) if t > stop), len(time) - 1) + 1
    shown = [t * scale for t in time[first:last]]
    for name in SIGNALS:
        axes.plot(shown, trace[name][first:last], **STYLE[name])
    axes.set_xlim(0 if start is None else start * scale, shown[-1] if stop is None else stop * scale)
    axes.grid(True, color="#e4e4e4", linewidth=0.6)
    axes.tick_params(labelsize=8)


def legend(figure):
    handles = [plt.Line2D([], [], **STYLE[name]) for name in SIGNALS]
    figure.legend(handles=handles, loc="upper right", ncol=3, fontsize=8, frameon=False, bbox_to_anchor=(0.99, 1.0))


def mark(axes, x, y, text, offset):
    axes.plot([x], [y], "o", color="black", markersize=3.5, zorder=4)
    axes.annotate(text, (x, y), xytext=offset, textcoords="offset points", fontsize=8,
                  arrowprops=dict(arrowstyle="-", color="#404040", linewidth=0.6))


def span(axes, enable, overlap, height):
    """Arrow from the enable rise to the reset fall, times in seconds on a microsecond axis."""
    axes.annotate("", xy=(enable * 1e6, height), xytext=((enable + overlap) * 1e6, height),
                  arrowprops=dict(arrowstyle="<->", color="#404040", linewidth=0.7, shrinkA=0, shrinkB=0))
    axes.text((enable + overlap / 2) * 1e6, height + 0.025, f"EN rise to RST fall {overlap * 1e9:.0f} ns",
              fontsize=8, ha="center", va="bottom")


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote doc/{name} ({os.path.getsize(path) // 1024} kB)")


def first_turn_on(trace, name):
    found = turn_on(trace)
    if found is None:
        raise MeasureError(f"{name}: no enable rise after a reset rise")
    return found


def zoom_window(trace, margin):
    """From a little before the first reset rise to a little after the reset falls."""
    enable, overlap = overlaps(trace)[0]
    rise = max(at for at, direction, _ in edges(trace, "rst") if direction > 0 and at < enable)
    return rise - margin, enable + overlap + margin, overlap


def plot_bursts(runs):
    trace = load(runs, "bursts", "tt", "bursts.txt")
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(8, 5), gridspec_kw=dict(height_ratios=[1, 1]))

    # three bursts
    draw(whole, trace, 1e3)
    whole.set_xlabel("Time (ms)", fontsize=9)
    whole.set_ylabel("Voltage (V)", fontsize=9)
    whole.set_ylim(-0.05, 1.85)
    falls = [(at, vdd) for at, direction, vdd in edges(trace, "en") if direction < 0]
    if falls:
        at, vdd = falls[0]
        mark(whole, at * 1e3, vdd, f"EN falls at VDD = {vdd:.2f} V", (18, 22))

    # first burst's turn-on
    enable, vdd = first_turn_on(trace, "bursts.txt")
    start, stop, overlap = zoom_window(trace, 1.0e-6)
    draw(zoom, trace, 1e6, start, stop)
    zoom.set_xlabel("Time (µs), first burst", fontsize=9)
    zoom.set_ylabel("Voltage (V)", fontsize=9)
    zoom.set_ylim(-0.03, 0.75)
    mark(zoom, enable * 1e6, vdd / 2, f"EN at VDD/2, VDD = {vdd:.3f} V", (110, -30))
    span(zoom, enable, overlap, 0.64)

    legend(figure)
    figure.tight_layout(rect=(0, 0.045, 1, 0.96), h_pad=1.2)
    source_line(figure, f"signoff sim {CONFIG} bursts --corner tt", netlist_note(runs, "bursts", "tt"))
    save(figure, "bursts.png")


def plot_step(runs):
    figure, panels = plt.subplots(3, 1, figsize=(8, 5), sharex=True)
    for axes, (corner, words) in zip(panels, CORNERS):
        trace = load(runs, "step", corner, "step.txt")
        draw(axes, trace, 1e6, 0.0, 1.0e-6)
        axes.set_ylim(-0.1, 2.2)
        axes.set_yticks([0, 1, 2])
        lasting = lasting_enable(trace)
        if lasting is None:
            raise MeasureError(f"step at {corner}: enable is not high at the end of the run")
        enable_us, reset_ns = step_figures(trace, trace["vdd"][-1], after=lasting)
        overlap = overlaps(trace)[-1][1]
        axes.text(0.985, 0.4, f"{corner} ({words})\nreset pulse {reset_ns:.0f} ns, EN {enable_us * 1e3:.0f} ns "
                  f"after the step,\nRST falls {overlap * 1e9:.1f} ns after EN rises",
                  transform=axes.transAxes, fontsize=8, ha="right", va="center",
                  bbox=dict(facecolor="white", edgecolor="none", alpha=0.85, pad=1.5))
    panels[-1].set_xlabel("Time (µs), supply step at 0.1 µs", fontsize=9)
    figure.supylabel("Voltage (V)", fontsize=9)

    legend(figure)
    figure.tight_layout(rect=(0, 0.045, 1, 0.96), h_pad=0.6)
    corners = ",".join(corner for corner, _ in CORNERS)
    source_line(figure, f"signoff sim {CONFIG} step --corner {corners}", netlist_note(runs, "step", "tt"))
    save(figure, "step.png")


def plot_turnon(runs):
    figure, panels = plt.subplots(2, 2, figsize=(8, 5))
    for column, (name, label) in enumerate([("turnon_60.txt", "60 Hz"), ("turnon_1k.txt", "1 kHz")]):
        trace = load(runs, "turnon", "tt", name)
        enable, vdd = first_turn_on(trace, name)

        # the half-cycle as simulated
        whole = panels[0][column]
        draw(whole, trace, 1e3)
        whole.set_title(label, fontsize=9)
        whole.set_xlabel("Time (ms)", fontsize=9)
        whole.set_ylim(-0.05, 1.75)
        mark(whole, enable * 1e3, vdd, f"turn-on at VDD = {vdd:.3f} V", (12, 30))

        # around the turn-on
        start, stop, overlap = zoom_window(trace, 1.5e-6)
        zoom = panels[1][column]
        draw(zoom, trace, 1e6, start, stop)
        zoom.set_xlabel("Time (µs)", fontsize=9)
        zoom.set_ylim(-0.03, 0.75)
        mark(zoom, enable * 1e6, vdd / 2, "EN at VDD/2", (14, -18))
        span(zoom, enable, overlap, 0.64)
    for row in panels:
        row[0].set_ylabel("Voltage (V)", fontsize=9)

    legend(figure)
    figure.tight_layout(rect=(0, 0.045, 1, 0.96), h_pad=1.0, w_pad=1.5)
    source_line(figure, f"signoff sim {CONFIG} turnon --corner tt", netlist_note(runs, "turnon", "tt"))
    save(figure, "turnon.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=os.path.join(ROOT, "build", "plots"),
                        help="folder that holds the bursts, step and turnon runs")
    options = parser.parse_args()
    try:
        plot_bursts(options.runs)
        plot_step(options.runs)
        plot_turnon(options.runs)
    except (MissingRun, MeasureError) as error:
        sys.exit(f"plot_waves.py: {error}")


if __name__ == "__main__":
    main()
