# ==============================================================================
# model_eye.py        TIA output of the model and the channel at their decisions
# ==============================================================================

import math
import re
from pathlib import Path

from benches.command import ROOT, run_ngspice
from benches.waveform import MeasureError, crossings, read_wrdata, value_at

UNIT_INTERVAL = 1.25e-9
START         = 5e-9
EDGE          = 50e-12
PHASE         = 0.875e-9
TIME_STEP     = 10e-12
CURRENT       = 8e-6
BACKGROUND    = 10e-6
SKIP          = 2
RECORD        = "eye_transistors.dat"

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------
# PRBS7's longest runs with the lone bit after them, seven ones then a lone
# zero and seven zeros then a lone one, between short mixed groups.

PATTERN = [0, 1, 0, 1, 1, 0, 0, 1,
           0, 0, 0, 0, 0, 0, 0, 1, 0,
           1, 1, 0, 1, 0,
           1, 1, 1, 1, 1, 1, 1, 0, 1,
           0, 0, 1, 1, 0]


def bit_start(index):
    return START + index * UNIT_INTERVAL


def stop_time(bits):
    return bit_start(len(bits) + 1)


def pwl(bits):
    """The bit pattern as a PWL with the edges of the channel bench."""
    points, level = [(0.0, bits[0])], bits[0]
    for index, bit in enumerate(bits):
        if bit != level:
            points += [(bit_start(index), level), (bit_start(index) + EDGE, bit)]
            level = bit
    points.append((stop_time(bits), level))
    return points


# ------------------------------------------------------------------------------
# Channel deck
# ------------------------------------------------------------------------------
# The bench body of the channel run, on the pattern, with the TIA outputs and
# the slicer clock recorded.

def deck(header, netlist, stdcells, bits=PATTERN):
    rows = "\n".join(f"+ {time:.6g} {level}" for time, level in pwl(bits))
    return f"""* model_eye channel on the pattern
.include {header}
.include {netlist}
.include {stdcells}
.include {ROOT / 'spice' / 'brurx_rx.spice'}
.include {ROOT / 'benches' / 'photodiode.spice'}

vsupply   vdd 0       {{vdd}}
iref      vdd iref    20u
vtest     test_en 0   0
vtx       tx_bit 0    0

vclock    clock_source 0 pulse(0 {{vdd}} {START + PHASE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {UNIT_INTERVAL / 2 - EDGE:.6g} {UNIT_INTERVAL:.6g})
rclock    clock_source clk 50

vbit      bit 0 pwl(
{rows}
+ )
blightp   lightp 0 v = ({BACKGROUND:.6g} + {CURRENT:.6g}/2*v(bit))/0.56
blightn   lightn 0 v = ({BACKGROUND:.6g} + {CURRENT:.6g}/2*(1-v(bit)))/0.56
xdiodep   inp 0 lightp photodiode
xdioden   inn 0 lightn photodiode

xrx       inp inn clk iref test_en tx_bit dout vdd 0 brurx_rx
cdout     dout 0 10f

.control
save v(clk) v(xrx.tiap) v(xrx.tian) v(xrx.clk_sample)
tran {TIME_STEP:.6g} {stop_time(bits):.6g}
wrdata {RECORD} v(clk) v(xrx.clk_sample) v(xrx.tiap)-v(xrx.tian)
.endc
.end
"""


def diode_responsivity(text):
    found = re.findall(r"^\.param\s+responsivity\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if found != ["0.56"]:
        raise MeasureError("the light sources assume the diode's responsivity of 0.56 A/W")


# ------------------------------------------------------------------------------
# Decision instants
# ------------------------------------------------------------------------------

def channel_samples(time, waves, vdd, bits, after=0.0):
    """TIA output of the channel at clk_sample after the clock edge of each bit, or after that."""
    clock_edges  = crossings(time, waves["clk"], vdd / 2, +1)
    sample_edges = crossings(time, waves["clk_sample"], vdd / 2, +1)
    if len(clock_edges) < bits:
        raise MeasureError(f"{len(clock_edges)} clock edges for {bits} bits")
    samples = []
    for index, moment in enumerate(clock_edges[:bits]):
        if abs(moment - (bit_start(index) + PHASE)) > UNIT_INTERVAL / 4:
            raise MeasureError(f"clock edge {index} at {moment:.4g} s, expected near {bit_start(index) + PHASE:.4g} s")
        later = [other for other in sample_edges if moment < other < moment + UNIT_INTERVAL]
        if not later:
            raise MeasureError(f"no clk_sample edge within a unit interval of clock edge {index}")
        value = value_at(time, waves["tia"], later[0] + after)
        if value is None:
            raise MeasureError(f"the TIA output is not recorded at {later[0] + after:.4g} s")
        samples.append(value)
    return samples


def read_model_samples(path, bits):
    """TIA output of the model at its decision instants, from model_eye.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    samples = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(number - 1):
            raise MeasureError(f"{path}:{number}: unreadable record '{line.strip()}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        samples.append(value)
    if len(samples) != bits:
        raise MeasureError(f"{path} holds {len(samples)} decisions, expected {bits}")
    return samples


# ------------------------------------------------------------------------------
# Difference
# ------------------------------------------------------------------------------
# Each output is taken about its own mean over the compared bits, since the
# model leaves out the channel's small systematic offset, which the offset
# row judges. The swing is the channel's, from its highest to its lowest
# sample.

def eye_difference(channel, model, skip=SKIP):
    """Largest difference of the model's samples from the channel's, in percent of the channel's swing."""
    if len(channel) != len(model):
        raise MeasureError(f"{len(channel)} channel samples against {len(model)} of the model")
    channel, model = channel[skip:], model[skip:]
    if len(channel) < 4:
        raise MeasureError("fewer than four compared bits")
    swing = max(channel) - min(channel)
    if swing <= 0:
        raise MeasureError("the channel's TIA output does not move")
    channel_mean, model_mean = sum(channel) / len(channel), sum(model) / len(model)
    differences = [(m - model_mean) - (c - channel_mean) for c, m in zip(channel, model)]
    worst = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return 100 * abs(differences[worst]) / swing, worst + skip, swing


def channel_eye(folder, header, netlist, stdcells, vdd, afters, bits=PATTERN):
    """TIA output of the channel on the pattern at clk_sample plus each delay of afters."""
    folder = Path(folder)
    diode_responsivity((ROOT / "benches" / "photodiode.spice").read_text())
    (folder / RECORD).unlink(missing_ok=True)
    log = run_ngspice(folder, "model_eye", deck(header, netlist, stdcells, bits))
    if re.search(r"transient op", log, re.IGNORECASE):
        raise MeasureError("the operating point needed the transient fallback, see model_eye.log")
    time, waves = read_wrdata(folder / RECORD, ["clk", "clk_sample", "tia"])
    return [channel_samples(time, waves, vdd, len(bits), after) for after in afters]
