import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYMBOL = os.path.join(ROOT, "xschem", "thorac_por.sym")
TESTBENCH = os.path.join(ROOT, "xschem", "thorac_por_tb.sch")
DIRECTIONS = {"AC_P": "in", "AC_N": "in", "VDD": "inout", "VSS": "inout",
              "RST": "out", "EN": "out", "TRIM": "in"}


def subckt_pins():
    with open(os.path.join(ROOT, "spice", "thorac_por.spice")) as handle:
        line = next(line for line in handle if line.lower().startswith(".subckt thorac_por "))
    return line.split()[2:]


def symbol_pins():
    with open(SYMBOL) as handle:
        return re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", handle.read(), re.M)


def netlist(folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    subprocess.run([xschem, "--rcfile", os.path.join(ROOT, "xschem", "xschemrc"), "-n", "-s", "-q", "-x",
                    "-o", str(folder), TESTBENCH], check=True, capture_output=True, timeout=120)
    with open(folder / "thorac_por_tb.spice") as handle:
        return handle.read()


def test_symbol_pins_follow_the_subckt():
    pins = symbol_pins()

    assert [name for name, _ in pins] == subckt_pins()
    assert dict(pins) == DIRECTIONS


def test_testbench_simulates(tmp_path):
    text = netlist(tmp_path)
    instance = next(line for line in text.splitlines() if line.startswith("XDUT "))
    assert instance.split() == ["XDUT", "AC_P", "AC_N", "VDD", "0", "RST", "EN", "0", "thorac_por"]

    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                          "sky130.lib.spice")
    assert os.path.exists(models), f"no {models}"
    lines = text.splitlines()
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([lines[0], f".lib {models} tt"] + lines[1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=600)

    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"^(rst_rise|en_rise)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(found) == {"rst_rise", "en_rise"}, run.stdout[-2000:]
    assert 110e-9 < float(found["rst_rise"]) < float(found["en_rise"]) < 1.1e-6
