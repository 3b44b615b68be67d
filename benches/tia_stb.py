# ==============================================================================
# tia_stb.py                      TIA loop phase margin by double injection
# ==============================================================================

import cmath
import math
import sys
from pathlib import Path

from benches.command import dark_front_end, environment, run_ngspice
from benches.netlist import parse
from benches.waveform import MeasureError

START_HZ    = 1e6
STOP_HZ     = 1e11
POINTS      = 40
SWEEP_LIMIT = 600


# ------------------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------------------
# The loop of rail p is opened at the tiap end of the one rppd between inp and
# tiap, which becomes the extra port feedback. On a hierarchical netlist the
# break is made in a copy of each subcircuit on the way down to that resistor,
# and on an extracted one in afe itself.

def open_loop(subcircuits, name, near, far):
    """Text of name_open and of the copies below it, with the far end of the rppd renamed feedback."""
    circuit   = subcircuits[name]
    resistors = [item for item in circuit.elements if item.model == "rppd" and set(item.nodes[:2]) == {near, far}]
    routes    = [item for item in circuit.elements if item.model in subcircuits and near in item.nodes and far in item.nodes]
    if len(resistors) + len(routes) != 1:
        raise MeasureError(f"expected one rppd between {near} and {far} in {name}, "
                           f"found {len(resistors)} and {len(routes)} instances on the way")
    copies, lines = [], []
    for item in circuit.elements:
        words = list(item.words)
        if item in resistors:
            words[1:3] = ["feedback" if node == far else node for node in words[1:3]]
        elif item in routes:
            child = subcircuits[item.model]
            ports = dict(zip(item.nodes, child.ports))
            copies.append(open_loop(subcircuits, item.model, ports[near], ports[far]))
            model = len(item.nodes) + 1
            words = words[:model] + ["feedback", f"{item.model}_open"] + words[model + 1:]
        lines.append(" ".join(words))
    body = "\n".join(lines)
    copies.append(f".subckt {name}_open {' '.join(circuit.ports)} feedback\n{body}\n.ends {name}_open\n")
    return "\n".join(copies)


def open_loop_subckt(netlist):
    subcircuits = parse(netlist)
    if "brurx_afe" not in subcircuits:
        raise MeasureError("no subcircuit brurx_afe in the netlist")
    if not {"inp", "tiap"} <= set(subcircuits["brurx_afe"].ports):
        raise MeasureError(f"brurx_afe has no ports inp and tiap: {subcircuits['brurx_afe'].ports}")
    return open_loop(subcircuits, "brurx_afe", "inp", "tiap")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# The opened core runs with the bias and the channel's loads, so the loop sees
# its real surroundings. The voltage run drives vinject and the current run
# iinject, each into node tiap on the inverter side of the break.

def deck(header, netlist, open_subckt, injection):
    voltage = "ac 1" if injection == "voltage" else "ac 0"
    current = "ac 1" if injection == "current" else "ac 0"
    front_end = dark_front_end(header, netlist, "xafe      inp inn tiap tian lap lan nbias vdd 0 feedback  brurx_afe_open")
    return f"""* tia_stb {injection} injection
{front_end}
{open_subckt}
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

def main():
    try:
        folder, header, netlist = environment()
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
