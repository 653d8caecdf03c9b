"""Thorac model bench: characterise the blocks, fit the Verilog-A model, and
compare its turn-on with the transistors'. Run by signoff at each corner."""

import math
import os
import re
import subprocess
import sys
import time

from thorac import measure

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "model")
DECKS = ["rectifier", "detector", "shutdown", "brownout", "delay", "logic", "idle"]

# supply grids of the model's tables, as in model/thorac_por.va
DELAY_GRID = [0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.3, 1.98]
RECT_GRID = [0.0, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6, 2.0]
RECT_DROPS = [0.03, 0.1, 0.3, 0.6]
BROWNOUT_DEPTHS = [0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.2]

# EN may outlast a deep drop under V_sd, and the brown-out deck then says so
MAY_FAIL = {"brownout": ["t_fall"]}
BROWNOUT_CAP_S = 1e-3

# ramp slopes of the detector and shutdown decks, V/s
SLOPES = {"slow": 100.0, "medium": 1e3, "fast": 1e4}

# a table entry that ngspice can't give (a reverse current) is floored here
FLOOR_A = 1e-13


class BenchError(Exception):
    pass


def strap_high(text, name):
    """The deck with its TRIM strap tied high in place of low."""
    if text.count(".param trim=0\n") != 1:
        raise BenchError(f"{name}: no single '.param trim=0' line to tie TRIM high")
    return text.replace(".param trim=0\n", ".param trim=1\n")


def run_deck(name, folder, header, netlist, trim=False):
    """Run one characterisation deck in the run folder; return its log."""
    with open(os.path.join(MODEL, f"{name}.spice")) as handle:
        text = handle.read()
    text = text.replace(".include header.spice", f'.include "{header}"')
    text = text.replace(".include cells.spice", f'.include "{netlist}"')
    if trim:
        text = strap_high(text, name)
        name += "_trim"
    deck = os.path.join(folder, f"model_{name}.spice")
    with open(deck, "w") as handle:
        handle.write(text)
    return ngspice(deck, folder, MAY_FAIL.get(name, []))


def ngspice(deck, folder, may_fail=()):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(deck.replace(".spice", ".log"), "w") as handle:
        handle.write(log)
    allowed = [re.compile(rf"\s*(meas\w*\s+\w+\s+{name}\b.*failed!|error: measure\s+{name}\b)", re.I) for name in may_fail]
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*failed!|.*Timestep too small", line)
           and not any(pattern.match(line) for pattern in allowed)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{os.path.basename(deck)}: " + (bad[0].strip() if bad else f"ngspice exit {done.returncode}"))
    return log


def values(log):
    """Scalar measures printed as 'name = number'."""
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        try:
            found[name] = float(number)
        except ValueError:
            pass
    return found


def rows(log, prefix):
    """Lines echoed as 'prefix_N = a b c'."""
    table = []
    for line in re.findall(rf"(?m)^{prefix}_\d+ = (.*)$", log):
        table.append([float(field) for field in line.split()])
    return table


def lag_fit(slow, medium, fast):
    """Threshold and lag of a first-order lag whose time constant is
    tau * exp(-overdrive / slope), from its crossings on three ramps.

    On a ramp of rate r the lag passes 50 % at an overdrive of
    slope * ln(1 + r * tau * ln 2 / slope). Overdrives are positive."""
    threshold = slow
    for _ in range(30):
        d_medium, d_fast = medium - threshold, fast - threshold
        if d_medium <= 0 or d_fast <= d_medium:
            raise BenchError(f"ramps give no lag: {slow:.4f} {medium:.4f} {fast:.4f} V")
        ratio = SLOPES["fast"] / SLOPES["medium"]

        def excess(slope):
            return slope * math.log(1 + ratio * math.expm1(d_medium / slope)) - d_fast

        low, high = 1e-4, 10.0
        if excess(low) > 0 or excess(high) < 0:
            # the overdrives grow with the rate as fast as a constant lag or faster
            slope = high
        else:
            for _ in range(100):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if excess(middle) < 0 else (low, middle)
            slope = math.sqrt(low * high)
        tau = slope * math.expm1(d_medium / slope) / (SLOPES["medium"] * math.log(2))
        threshold = slow - slope * math.log1p(SLOPES["slow"] * tau * math.log(2) / slope)
    return threshold, tau, slope


def delay_table(table, column, name):
    """One delay column of a table, in grid order, with missing points refused."""
    levels = [row[0] for row in table]
    if [round(level, 3) for level in levels] != DELAY_GRID:
        raise BenchError(f"{name}: supplies {levels}, expected {DELAY_GRID}")
    result = [row[column] for row in table]
    if any(not value > 0 for value in result):
        raise BenchError(f"{name}: a delay is not positive: {result}")
    return result


def brownout_table(table):
    """(depth, delay) in grid order; EN still high at the end of a run counts as the cap."""
    depths = [round(row[0], 3) for row in table]
    if depths != BROWNOUT_DEPTHS:
        raise BenchError(f"brownout: depths {depths}, expected {BROWNOUT_DEPTHS}")
    result = []
    for depth, delay, en_margin in table:
        if en_margin > 0:
            delay = BROWNOUT_CAP_S
        elif not delay > 0:
            raise BenchError(f"brownout: a delay is not positive at {depth} V under V_sd")
        result.append((depth, min(delay, BROWNOUT_CAP_S)))
    return result


def characterise(folder, header, netlist, vdd):
    log = {name: run_deck(name, folder, header, netlist) for name in DECKS}
    log["detector_trim"] = run_deck("detector", folder, header, netlist, trim=True)
    parameters = {}

    # rectifier current against supply and drop
    table = rows(log["rectifier"], "rectifier")
    if len(table) != len(RECT_GRID) * len(RECT_DROPS):
        raise BenchError(f"rectifier: {len(table)} points")
    for supply, drop, current in table:
        row = RECT_GRID.index(round(supply, 3))
        column = "abcd"[RECT_DROPS.index(round(drop, 3))]
        parameters[f"rect_{column}{row}"] = max(current, FLOOR_A)

    # detector trip and its lag, TRIM low and high
    found = values(log["detector"])
    trip, tau, slope = lag_fit(found["trip_slow"], found["trip_medium"], found["trip_fast"])
    parameters.update(trip_v=trip, trip_tau=tau, trip_slope=slope)
    found = values(log["detector_trim"])
    trip, tau, slope = lag_fit(found["trip_slow"], found["trip_medium"], found["trip_fast"])
    parameters.update(trim_trip_v=trip, trim_trip_tau=tau, trim_trip_slope=slope)

    # shutdown: release on a rising supply
    found = values(log["shutdown"])
    release, tau, slope = lag_fit(found["release_slow"], found["release_medium"], found["release_fast"])
    parameters.update(release_v=release, release_tau=tau, release_slope=slope)

    # brown-out: V_sd, and the EN fall against the depth under it
    parameters["vsd"] = values(log["brownout"])["vsd_dc"]
    for index, (depth, delay) in enumerate(brownout_table(rows(log["brownout"], "brownout"))):
        parameters[f"vsd_d{index}"] = delay

    # delays against the supply
    logic = rows(log["logic"], "logic")
    for name, table, column in (("reset", logic, 1), ("delay", rows(log["delay"], "delay"), 1), ("enable", logic, 2)):
        for index, value in enumerate(delay_table(table, column, name)):
            parameters[f"{name}_d{index}"] = value

    # supply current in NORMAL, and the detector's branch with the rail on
    found = values(log["idle"])
    if found["en_end"] < 0.9 * vdd:
        raise BenchError("idle: the logic did not reach NORMAL")
    parameters["idle_i"] = -sum(found[name] for name in ("i_rect", "i_input", "i_det", "i_dly", "i_shd", "i_log"))
    parameters["idle_vdd"] = vdd
    low, high = -found["i_sense_low"], -found["i_sense_high"]
    parameters["sense_i"] = high
    parameters["sense_power"] = math.log(high / low) / math.log(1.98 / 0.55)
    return parameters


def turnon_deck(folder, header, netlist, model_card=None, trim=False):
    """The turnon bench as a deck of its own, on the transistors or on the
    model, with TRIM low or high."""
    with open(os.path.join(ROOT, "benches", "turnon.spice")) as handle:
        text = handle.read()
    if trim:
        text = strap_high(text, "turnon").replace("turnon_", "trim_turnon_")
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    if model_card is None:
        head = [title, f'.include "{header}"', f'.include "{netlist}"']
        body = [line.replace(".include spice/", f'.include {ROOT}/spice/') for line in body]
        name = "turnon_transistor"
    else:
        head = [title, ".control", f"pre_osdi {os.path.join(folder, 'thorac_por.osdi')}", ".endc",
                f'.include "{model_card}"', f".param vdd={os.environ['SIGNOFF_VDD']}",
                f".temp {os.environ['SIGNOFF_TEMP']}"]
        body = [line for line in body if not line.startswith(".include")]
        body = [re.sub(r"^XDUT (.*) thorac_por$", r"NDUT \1 thorac_model", line) for line in body]
        body = [line.replace("turnon_", "model_turnon_") for line in body]
        name = "turnon_model"
    if trim:
        name += "_trim"
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write("\n".join(head + body) + "\n")
    return deck


def turn_on(folder, prefix):
    found = {}
    for label in ("60", "1k"):
        trace = measure.read_wrdata(os.path.join(folder, f"{prefix}turnon_{label}.txt"), ["vdd", "rst", "en"])
        result = measure.turn_on(trace)
        if result is None:
            raise BenchError(f"{prefix}turnon_{label}: no enable rise after a reset rise")
        found[label] = result[1]
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters = characterise(folder, header, netlist, vdd)

        card = os.path.join(folder, "thorac_model.spice")
        with open(card, "w") as handle:
            handle.write(".model thorac_model thorac_por\n")
            for name, value in parameters.items():
                handle.write(f"+ {name}={value:.6g}\n")
        compiled = subprocess.run(["openvaf", os.path.join(MODEL, "thorac_por.va"), "-o",
                                   os.path.join(folder, "thorac_por.osdi")], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError("openvaf: " + (compiled.stderr or compiled.stdout).strip().splitlines()[-1])

        started = time.monotonic()
        ngspice(turnon_deck(folder, header, netlist, card), folder)
        model_s = time.monotonic() - started
        started = time.monotonic()
        ngspice(turnon_deck(folder, header, netlist), folder)
        transistor_s = time.monotonic() - started

        model, transistor = turn_on(folder, "model_"), turn_on(folder, "")

        # TRIM high at tt only, to keep the bench's time at the other corners
        trimmed = os.environ["SIGNOFF_CORNER"] == "tt"
        if trimmed:
            ngspice(turnon_deck(folder, header, netlist, card, trim=True), folder)
            ngspice(turnon_deck(folder, header, netlist, trim=True), folder)
            model_trim, transistor_trim = turn_on(folder, "trim_model_"), turn_on(folder, "trim_")
    except (BenchError, KeyError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for label in ("60", "1k"):
        print(f"von_model = {model[label]:.4f}")
    for label in ("60", "1k"):
        print(f"von_transistor = {transistor[label]:.4f}")
    print(f"error_v = {max(abs(model[label] - transistor[label]) for label in model):.4f}")
    if trimmed:
        for label in ("60", "1k"):
            print(f"von_model_trim = {model_trim[label]:.4f}")
        for label in ("60", "1k"):
            print(f"von_transistor_trim = {transistor_trim[label]:.4f}")
        print(f"error_trim_v = {max(abs(model_trim[label] - transistor_trim[label]) for label in model_trim):.4f}")
    print(f"trip_v = {parameters['trip_v']:.4f}")
    print(f"trim_trip_v = {parameters['trim_trip_v']:.4f}")
    print(f"release_v = {parameters['release_v']:.4f}")
    print(f"vsd = {parameters['vsd']:.4f}")
    print(f"idle_ua = {parameters['idle_i'] * 1e6:.4f}")
    print(f"speedup = {transistor_s / model_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
