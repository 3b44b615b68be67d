# ==============================================================================
# tia_stb.py                      TIA loop phase margin by double injection
# ==============================================================================

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

START_HZ    = 1e6
STOP_HZ     = 1e11
POINTS      = 40
SWEEP_LIMIT = 600


# ------------------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------------------
# The loop is opened between the inverter output and the feedback resistor, so
# the resistor's output end becomes the extra port feedback of tia_open.

def open_loop_subckt(netlist):
    match = re.search(r"^\.subckt\s+tia\s+([^\n]*)\n(.*?)^\.ends\b", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("no subcircuit tia in the netlist")
    ports = match.group(1).split()
    if "in" not in ports or "out" not in ports:
        raise MeasureError(f"tia has no ports in and out: {ports}")

    lines   = match.group(2).splitlines()
    breaks  = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4].lower() == "rppd" \
                and set(words[1:3]) == {"in", "out"}:
            breaks.append(number)
    if len(breaks) != 1:
        raise MeasureError(f"expected one rppd between in and out, found {len(breaks)}")

    words = lines[breaks[0]].split()
    words[1:3] = ["feedback" if node == "out" else node for node in words[1:3]]
    lines[breaks[0]] = " ".join(words)
    body = "\n".join(lines)
    return f".subckt tia_open {' '.join(ports)} feedback\n{body}\n.ends tia_open\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Both TIAs, the LA and the bias run together, so the loop sees its real loads.
# The voltage run drives vinject and the current run iinject, each into node
# tiap on the inverter side of the break.

def deck(header, netlist, open_subckt, injection):
    voltage = "ac 1" if injection == "voltage" else "ac 0"
    current = "ac 1" if injection == "current" else "ac 0"
    return f"""* tia_stb {injection} injection
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'photodiode.spice'}
{open_subckt}
vsupply   vdd 0           {{vdd}}
iref      vdd iref        20u
vdark     dark 0          0
xbias     iref nbias vdd 0                  bias
xdiodep   inp 0 dark                        photodiode
xdioden   inn 0 dark                        photodiode
xtiap     inp tiap nbias vdd 0 feedback     tia_open
xtian     inn tian nbias vdd 0              tia
xla       tiap tian lap lan nbias vdd 0     la
cloadp    lap 0           10f
cloadn    lan 0           10f
vinject   feedback tiap   dc 0 {voltage}
iinject   0 tiap          dc 0 {current}
.control
ac dec {POINTS} {START_HZ:g} {STOP_HZ:g}
wrdata {injection}.dat v(tiap) v(feedback) i(vinject)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_ac(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"unreadable line in {path.name}: {line[:60]}")
        if len(values) != 3 * vectors:
            raise MeasureError(f"expected {3 * vectors} columns in {path.name}, got {len(values)}")
        frequency = values[0]
        rows.append((frequency, [complex(values[3 * k + 1], values[3 * k + 2]) for k in range(vectors)]))
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds fewer than two points")
    if len(rows) > SWEEP_LIMIT:
        raise MeasureError(f"{path.name} holds more than {SWEEP_LIMIT} points")
    return rows


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# Middlebrook's combination of the voltage and current return ratios gives the
# return ratio of the loop whatever the impedances on both sides of the break.

def combine(voltage_ratio, current_ratio):
    denominator = voltage_ratio + current_ratio + 2
    if abs(denominator) == 0:
        raise MeasureError("voltage and current ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def voltage_ratio(v_driver, v_return):
    if abs(v_return) == 0:
        raise MeasureError("no signal on the return side")
    return -v_driver / v_return


def current_ratio(i_return):
    # i_return is i(vinject), the current from the return side into the
    # source, so the current into the return side is its negative and the
    # unit injection leaves 1 + i_return for the driver.
    into_return = -i_return
    if abs(into_return) == 0:
        raise MeasureError("no current into the return side")
    return (1 - into_return) / into_return


def loop_gain(voltage_rows, current_rows):
    if len(voltage_rows) != len(current_rows):
        raise MeasureError("the two sweeps differ in length")
    gain = []
    for (f_voltage, (v_driver, v_return, _)), (f_current, (_, _, i_return)) in zip(voltage_rows, current_rows):
        if abs(f_voltage - f_current) > 1e-6 * f_voltage:
            raise MeasureError(f"the two sweeps differ at {f_voltage:g} Hz")
        gain.append((f_voltage, combine(voltage_ratio(v_driver, v_return), current_ratio(i_return))))
    return gain


def phase_margin(gain):
    if abs(gain[0][1]) <= 1:
        raise MeasureError("loop gain is below 1 at the start of the sweep")
    if gain[0][1].real <= 0:
        raise MeasureError("loop gain is not negative feedback at the start of the sweep")

    phase    = []
    previous = 0.0
    for _, value in gain:
        angle = math.degrees(cmath.phase(value))
        angle += 360 * round((previous - angle) / 360)
        phase.append(angle)
        previous = angle

    for k in range(1, len(gain)):
        (f0, t0), (f1, t1) = gain[k - 1], gain[k]
        if abs(t0) > 1 >= abs(t1):
            share     = math.log(abs(t0)) / (math.log(abs(t0)) - math.log(abs(t1)))
            crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            angle     = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return 180 + angle, crossover
    raise MeasureError("loop gain never falls to 1 within the sweep")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout + result.stderr,
                                           re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")


def main():
    try:
        folder  = Path(os.environ["SIGNOFF_DIR"])
        header  = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"tia_stb: {missing} is not set", file=sys.stderr)
        return 1
    try:
        open_subckt = open_loop_subckt(Path(netlist).read_text())
        for injection in ("voltage", "current"):
            run_ngspice(folder, injection, deck(header, netlist, open_subckt, injection))
        gain = loop_gain(read_ac(folder / "voltage.dat", 3), read_ac(folder / "current.dat", 3))
        margin, crossover = phase_margin(gain)
    except (MeasureError, OSError) as error:
        print(f"tia_stb: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.1f}")
    print(f"dc_loop_gain = {abs(gain[0][1]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
