# ==============================================================================
# model_blocks.py                   port-level block runs for the channel model
# ==============================================================================

import cmath
import math
import re
import sys
from pathlib import Path

from benches.command import ROOT, dark_front_end, environment, printed, run_ngspice
from benches.tia_stb import read_ac
from benches.waveform import MeasureError

LOW_HZ        = 1e6
HIGH_HZ       = 50e6
MIDBAND_HZ    = 10e6
DROP_DB       = 3.0
PORT_SWEEP    = "lin 100 1e6 100e6"
LIGHT_SWEEP   = "dec 50 1e6 20e9"
NOISE_SWEEP   = "dec 50 1e6 1.2e9"
LIMIT_CURRENT = 150e-6
RAILS         = {"p": (0, 1), "n": (2, 3)}
PORTS         = ("inp", "tiap", "inn", "tian")
PORT_FILES    = [f"into_{node}.dat" for node in PORTS]
LIGHT_FILE    = "light.dat"
PRINTED       = ["noise_total", "limit_positive", "limit_negative",
                 "one_p", "one_n", "zero_p", "zero_n"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The dark front end is rewired in two places. Each diode gets its own light
# node, so the transimpedance sees the carrier response as tia_ac does, and
# the injector outputs reach the TIA inputs through sense sources. At dc both
# are the front end unchanged.

def rewired(text, instance, line):
    """text with the one line of instance replaced by line."""
    pattern = re.compile(rf"^{re.escape(instance)}\s.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"expected one instance {instance} in the front end")
    return pattern.sub(line, text)


def front_end(header, netlist):
    text = dark_front_end(header, netlist, "xafe      inp inn tiap tian lap lan nbias vdd 0           brurx_afe")
    text = rewired(text, "xdiodep", "xdiodep   inp 0 lightp                                    photodiode")
    text = rewired(text, "xdioden", "xdioden   inn 0 lightn                                    photodiode")
    return rewired(text, "xinjector", "xinjector sensep sensen tx_data test_en nbias vdd 0       brurx_injector")


def port_runs():
    lines = []
    for node, name in zip(PORTS, PORT_FILES):
        lines += [f"alter i{node} acmag = 1",
                  f"ac {PORT_SWEEP}",
                  f"wrdata {name} {' '.join(f'v({port})' for port in PORTS)}",
                  f"alter i{node} acmag = 0"]
    return "\n".join(lines)


def deck(header, netlist):
    return f"""* model_blocks port-level runs
{front_end(header, netlist)}

* Test currents flow into their nodes.
iinp      0 inp        dc 0 ac 0
itiap     0 tiap       dc 0 ac 0
iinn      0 inn        dc 0 ac 0
itian     0 tian       dc 0 ac 0

* Light draws current out of the inputs and raises tiap against tian.
vlightp   lightp 0     dc 0 ac 0
vlightn   lightn 0     dc 0 ac 0 180

* ilimit draws its current out of inp and into inn. The LA limits softly, so
* the current is large enough to swing the TIA outputs by most of a volt.
ilimit    inp inn      dc 0

* i(vsensep) is the current that the injector draws out of inp.
vsensep   inp sensep   0
vsensen   inn sensen   0

.csparam supply = {{vdd}}

.control
option sparse
set numdgt = 12

{port_runs()}

alter vlightp acmag = 1
alter vlightn acmag = 1
ac {LIGHT_SWEEP}
wrdata {LIGHT_FILE} v(tiap) v(tian) v(lap) v(lan)

noise v(tiap, tian) vlightp {NOISE_SWEEP}
let noise_total = onoise_total
print noise_total

alter ilimit dc = {LIMIT_CURRENT:g}
op
let limit_positive = v(lap) - v(lan)
print limit_positive
alter ilimit dc = {-LIMIT_CURRENT:g}
op
let limit_negative = v(lap) - v(lan)
print limit_negative
alter ilimit dc = 0

alter vtest dc = $&supply
alter vdata dc = $&supply
op
let one_p = i(vsensep)
let one_n = i(vsensen)
print one_p one_n
alter vdata dc = 0
op
let zero_p = i(vsensep)
let zero_n = i(vsensen)
print zero_p zero_n
.endc
.end
"""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def value_at(rows, frequency):
    """The complex vectors of a sweep at frequency, interpolated in log frequency."""
    for (low_hz, low), (high_hz, high) in zip(rows, rows[1:]):
        if low_hz <= frequency <= high_hz:
            share   = math.log(frequency / low_hz) / math.log(high_hz / low_hz)
            vectors = [a + share * (b - a) for a, b in zip(low, high)]
            if not all(cmath.isfinite(vector) for vector in vectors):
                raise MeasureError(f"a vector is not finite at {frequency:g} Hz")
            return vectors
    raise MeasureError(f"the sweep does not reach {frequency:g} Hz")


def responsivity(text):
    found = re.findall(r"^\.param\s+responsivity\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("expected one responsivity in the photodiode model")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable responsivity {found[0]}") from None
    if not value > 0:
        raise MeasureError(f"responsivity {found[0]} is not positive")
    return value


# ------------------------------------------------------------------------------
# Rail parameters
# ------------------------------------------------------------------------------
# Each run drives one of inp, tiap, inn and tian with 1 A, and its voltages
# there are one column of the four-port Z. The rails run in antiphase, so the
# admittance of a rail is taken with the other rail's ports at minus its own.
# A rail driven alone also moves nbias, whose slow response bends Rf, Cf and
# Ci by tens of percent between 1 and 100 MHz, and antiphase leaves it still.
# Port 1 of a rail is its TIA input and port 2 its output, and the transistor
# model reads
#   Y11 = g_in + s(Ci + Cf) + G    Y12 = -(G + sCf)
#   Y21 = gm - G - sCf             Y22 = go + s(Co + Cf) + G

def port_matrix(runs, frequency):
    """Z of the four ports at frequency, from the sweeps of the runs in the order of PORTS."""
    columns = [value_at(rows, frequency) for rows in runs]
    if len(columns) != len(PORTS) or any(len(column) != len(PORTS) for column in columns):
        raise MeasureError(f"expected {len(PORTS)} runs of {len(PORTS)} voltages")
    return [[column[row] for column in columns] for row in range(len(PORTS))]


def inverse(matrix):
    """Inverse of a square complex matrix by elimination with row pivoting."""
    size  = len(matrix)
    work  = [list(row) + [complex(row_index == column) for column in range(size)]
             for row_index, row in enumerate(matrix)]
    scale = max(abs(value) for row in matrix for value in row)
    if not math.isfinite(scale) or scale == 0:
        raise MeasureError("the port matrix is empty or not finite")
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) <= 1e-12 * scale:
            raise MeasureError("the port matrix is singular")
        work[column], work[pivot] = work[pivot], work[column]
        lead = work[column][column]
        work[column] = [value / lead for value in work[column]]
        for row in range(size):
            if row != column and work[row][column] != 0:
                factor    = work[row][column]
                work[row] = [value - factor * first for value, first in zip(work[row], work[column])]
    return [row[size:] for row in work]


def rail_admittance(y, rail):
    """(Y11, Y12, Y21, Y22) of one rail with the other rail in antiphase."""
    own   = RAILS[rail]
    other = RAILS["n" if rail == "p" else "p"]
    return tuple(y[own[row]][own[column]] - y[own[row]][other[column]]
                 for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))


def rail_parameters(y_low, y_high, high_hz):
    """Rf, gm, go and g_in from the rail's Y at low frequency, the capacitances from Y at high_hz."""
    y11, y12, y21, y22 = y_low
    conductance = -y12.real
    if conductance <= 0:
        raise MeasureError(f"feedback conductance {conductance:.4g} S is not positive")
    figures = {"feedback_resistance": 1 / conductance,
               "transconductance":    (y21 - y12).real,
               "output_conductance":  (y22 + y12).real,
               "input_conductance":   (y11 + y12).real}
    if figures["transconductance"] <= conductance:
        raise MeasureError(f"transconductance {figures['transconductance']:.4g} S does not exceed 1/Rf")
    if figures["output_conductance"] <= 0:
        raise MeasureError(f"output conductance {figures['output_conductance']:.4g} S is not positive")

    y11, y12, y21, y22 = y_high
    omega = 2 * math.pi * high_hz
    figures["input_capacitance"]    = (y11 + y12).imag / omega
    figures["feedback_capacitance"] = -y12.imag / omega
    figures["output_capacitance"]   = (y22 + y12).imag / omega
    for name in ("input_capacitance", "feedback_capacitance", "output_capacitance"):
        if figures[name] <= 0:
            raise MeasureError(f"{name} {figures[name]:.4g} F is not positive")
    return figures


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def level_db(value):
    if abs(value) == 0:
        raise MeasureError("a response is zero")
    return 20 * math.log10(abs(value))


def corner_frequency(response, reference_hz, drop_db=DROP_DB):
    """First frequency above reference_hz where |response| falls drop_db below its value there."""
    reference = value_at(response, reference_hz)[0]
    points    = [(reference_hz, level_db(reference))]
    points   += [(frequency, level_db(values[0])) for frequency, values in response if frequency > reference_hz]
    edge      = points[0][1] - drop_db
    for (low_hz, low), (high_hz, high) in zip(points, points[1:]):
        if high < edge <= low:
            share = (low - edge) / (low - high)
            return low_hz * (high_hz / low_hz) ** share
    raise MeasureError(f"the response stays within {drop_db:g} dB up to {points[-1][0]:g} Hz")


def light_figures(rows, photocurrent):
    """Transistor Zt and LA ratio from the (tiap, tian, lap, lan) sweep with antiphase light."""
    transimpedance, ratio = [], []
    for frequency, (tiap, tian, lap, lan) in rows:
        if not all(cmath.isfinite(vector) for vector in (tiap, tian, lap, lan)):
            raise MeasureError(f"a vector of the light sweep is not finite at {frequency:g} Hz")
        if abs(tiap - tian) == 0:
            raise MeasureError(f"no TIA output at {frequency:g} Hz")
        transimpedance.append((frequency, [(tiap - tian) / (2 * photocurrent)]))
        ratio.append((frequency, [(lap - lan) / (tiap - tian)]))
    midband = value_at(transimpedance, MIDBAND_HZ)[0]
    gain    = value_at(ratio, MIDBAND_HZ)[0]
    if midband.real <= 0:
        raise MeasureError("tiap does not rise against tian with light on rail p")
    if gain.real <= 0:
        raise MeasureError("the LA output does not follow the TIA output")
    return {"transistor_zt_db":     level_db(midband),
            "transistor_bandwidth": corner_frequency(transimpedance, MIDBAND_HZ),
            "la_gain":              abs(gain),
            "la_bandwidth":         corner_frequency(ratio, MIDBAND_HZ)}


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def limit(positive, negative):
    """Mean differential LA output of the two signs of a large input current."""
    if positive <= 0 or negative >= 0:
        raise MeasureError(f"LA outputs {positive:.4g} V and {negative:.4g} V do not follow the input current")
    return (positive - negative) / 2


def injector_current(one_p, one_n, zero_p, zero_n):
    current = (one_p - one_n) - (zero_p - zero_n)
    if current <= 0:
        raise MeasureError(f"injected current {current:.4g} A does not follow the data")
    return current


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figures(folder, log, photocurrent):
    runs   = [read_ac(folder / name, len(PORTS)) for name in PORT_FILES]
    y_low  = inverse(port_matrix(runs, LOW_HZ))
    y_high = inverse(port_matrix(runs, HIGH_HZ))
    parameters = {}
    for rail in RAILS:
        found = rail_parameters(rail_admittance(y_low, rail), rail_admittance(y_high, rail), HIGH_HZ)
        for name, value in found.items():
            parameters[f"{name}_{rail}"] = value

    parameters.update(light_figures(read_ac(folder / LIGHT_FILE, 4), photocurrent))
    values = printed(log, PRINTED)
    parameters["la_limit"]         = limit(values["limit_positive"], values["limit_negative"])
    parameters["noise_current"]    = values["noise_total"] / 10 ** (parameters["transistor_zt_db"] / 20)
    parameters["injector_current"] = injector_current(values["one_p"], values["one_n"],
                                                      values["zero_p"], values["zero_n"])
    return parameters


def block_parameters(folder, header, netlist):
    """Parameters of the channel model from port-level runs of afe with its loads."""
    folder = Path(folder)
    photocurrent = responsivity((ROOT / "benches" / "photodiode.spice").read_text())
    for name in PORT_FILES + [LIGHT_FILE]:
        (folder / name).unlink(missing_ok=True)
    log = run_ngspice(folder, "model_blocks", deck(header, netlist))
    if re.search(r"transient op", log, re.IGNORECASE):
        raise MeasureError("an operating point needed the transient fallback, see model_blocks.log")
    return figures(folder, log, photocurrent)


def main():
    try:
        folder, header, netlist = environment()
        parameters = block_parameters(folder, header, netlist)
    except (MeasureError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
