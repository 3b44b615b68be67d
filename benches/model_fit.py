# ==============================================================================
# model_fit.py                 TIA section of the model on the full-overlap bound
# ==============================================================================

import cmath
import math
import re
from pathlib import Path

from benches.command import ROOT, full_overlap, printed, run_ngspice
from benches.model_blocks import MIDBAND_HZ, front_end, light_figures, responsivity, value_at
from benches.tia_stb import read_ac
from benches.waveform import MeasureError

BOUND_FILE  = "bound_light.dat"
BOUND_SWEEP = "dec 50 1e6 20e9"

# The section is fitted from the midband up to FIT_TOP times the -3 dB
# frequency, where the response has fallen about 9 dB; above it the zero of
# the feedback capacitance bends the response away from two poles.

FIT_TOP     = 2.0
FIT_POINTS  = 10


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The front end of the block runs on the netlist with every extracted device
# at pre_layout = 1. The operating point gives the LA output common mode that
# the clock-to-sample run holds on the slicer's inputs.

def deck(header, bound):
    return f"""* model_fit light sweep on the full-overlap bound
{front_end(header, bound)}

vlightp   lightp 0     dc 0 ac 1
vlightn   lightn 0     dc 0 ac 1 180
vsensep   inp sensep   0
vsensen   inn sensen   0

.control
option sparse
set numdgt = 12
op
let la_common = (v(lap) + v(lan)) / 2
print la_common
ac {BOUND_SWEEP}
wrdata {BOUND_FILE} v(tiap) v(tian) v(lap) v(lan)
.endc
.end
"""


def carrier_frequency(text):
    found = re.findall(r"^\.param\s+fcarrier\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("expected one fcarrier in the photodiode model")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable fcarrier {found[0]}") from None
    if not value > 0:
        raise MeasureError(f"fcarrier {found[0]} is not positive")
    return value


# ------------------------------------------------------------------------------
# Second-order section
# ------------------------------------------------------------------------------
# The TIA of the model is Zt / (1 + s/(w0 Q) + s^2/w0^2) behind the diode's
# carrier pole, which the model bench applies to the light. The transistors'
# response, divided by its midband magnitude and by the carrier pole, gives
# 1/G - 1 = s/(w0 Q) + s^2/w0^2, whose imaginary part is linear in w/(w0 Q)
# and real part in -w^2/w0^2, each fitted by least squares.

def section(frequency, natural, quality):
    s = 1j * frequency / natural
    return 1 / (1 + s / quality + s * s)


def fit_section(response, carrier, bandwidth, reference_hz=MIDBAND_HZ):
    """Natural frequency and Q of the section fitted to response (frequency, [Zt]) rows."""
    if not bandwidth > reference_hz:
        raise MeasureError(f"bandwidth {bandwidth:g} Hz does not lie above the midband")
    for frequency, values in response:
        if not cmath.isfinite(values[0]) or abs(values[0]) == 0:
            raise MeasureError(f"the response is not finite or zero at {frequency:g} Hz")
    midband = abs(value_at(response, reference_hz)[0])
    top = FIT_TOP * bandwidth
    points = [(frequency, values[0]) for frequency, values in response if reference_hz < frequency <= top]
    if len(points) < FIT_POINTS:
        raise MeasureError(f"{len(points)} points between the midband and {top:g} Hz")
    first = second = first_norm = second_norm = 0.0
    for frequency, value in points:
        shape = value / midband * complex(1, frequency / carrier)
        rest  = 1 / shape - 1
        omega = 2 * math.pi * frequency
        first       += rest.imag * omega
        first_norm  += omega * omega
        second      += -rest.real * omega * omega
        second_norm += omega ** 4
    damping, inertia = first / first_norm, second / second_norm
    if damping <= 0 or inertia <= 0:
        raise MeasureError(f"the response fits no stable section (s term {damping:.4g}, s^2 term {inertia:.4g})")
    natural = 1 / (2 * math.pi * math.sqrt(inertia))
    return natural, math.sqrt(inertia) / damping


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figures(folder, log, photocurrent, carrier):
    rows  = read_ac(Path(folder) / BOUND_FILE, 4)
    light = light_figures(rows, photocurrent)
    response = [(frequency, [(tiap - tian) / (2 * photocurrent)]) for frequency, (tiap, tian, _, _) in rows]
    natural, quality = fit_section(response, carrier, light["transistor_bandwidth"])
    return {"bound_zt_db":        light["transistor_zt_db"],
            "bound_bandwidth":    light["transistor_bandwidth"],
            "bound_la_gain":      light["la_gain"],
            "bound_la_bandwidth": light["la_bandwidth"],
            "tia_frequency":      natural,
            "tia_quality":        quality,
            "la_common":          printed(log, ["la_common"])["la_common"]}


def bound_netlist(folder, netlist):
    """The netlist with every extracted device at pre_layout = 1, written into folder, and the count set."""
    text, devices = full_overlap(Path(netlist).read_text())
    bound = Path(folder) / "cells_full_overlap.spice"
    bound.write_text(text)
    return bound, devices


def bound_parameters(folder, header, bound):
    """TIA section, LA gain and bandwidth, and LA common mode on the full-overlap bound."""
    folder = Path(folder)
    diode = (ROOT / "benches" / "photodiode.spice").read_text()
    (folder / BOUND_FILE).unlink(missing_ok=True)
    log = run_ngspice(folder, "model_fit", deck(header, bound))
    if re.search(r"transient op", log, re.IGNORECASE):
        raise MeasureError("an operating point needed the transient fallback, see model_fit.log")
    return figures(folder, log, responsivity(diode), carrier_frequency(diode))
