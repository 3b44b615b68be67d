# ==============================================================================
# model.py                 channel model against the transistors, one corner
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

from benches.command import ROOT, environment
from benches.model_blocks import block_parameters
from benches.model_eye import PATTERN, channel_eye, eye_difference, read_model_samples
from benches.model_fit import bound_netlist, bound_parameters
from benches.model_measure import (check_light, error_count, fitted_amplitude, light_figures, read_light, read_prbs,
                                   read_sine, sine_amplitude)
from benches.model_timing import clock_to_sample, stdcell_path
from benches.waveform import MeasureError

MODEL = ROOT / "rtl" / "brurx_model.sv"
BENCH = ROOT / "benches" / "brurx_model_tb.sv"

# Figures that set a parameter of brurx_model. The TIA section, the LA and
# the decision instant come from the full-overlap bound, the conservative
# bound for bandwidth and timing. Zt, the LA limit, the noise and the test
# current come from the block runs.
MODEL_PARAMETERS = {
    "feedback_resistance_p": "feedback_resistance_p",
    "feedback_resistance_n": "feedback_resistance_n",
    "transconductance_p":    "transconductance_p",
    "transconductance_n":    "transconductance_n",
    "output_conductance_p":  "output_conductance_p",
    "output_conductance_n":  "output_conductance_n",
    "tia_frequency":         "tia_frequency",
    "tia_quality":           "tia_quality",
    "la_gain":               "bound_la_gain",
    "la_bandwidth":          "bound_la_bandwidth",
    "la_limit":              "la_limit",
    "noise_current":         "noise_current",
    "injector_current":      "injector_current",
    "clock_to_sample":       "clock_to_sample",
}

# Light as the bench gives it, ipp the differential peak-to-peak current
SINE_FREQUENCY  = 10e6
SINE_CURRENT    = 1e-6
SINE_PERIODS    = 4
SINE_POINTS     = 1000
BACKGROUND      = 10e-6
LIGHT_BITS      = 127
EYE_CURRENT     = 8e-6

# The model's -3 dB frequency is searched by bisection in log frequency within
# a factor of BANDWIDTH_RANGE of the transistors', on sines recorded about
# every BANDWIDTH_SPACING.
BANDWIDTH_RANGE   = 4.0
BANDWIDTH_STEPS   = 12
BANDWIDTH_SPACING = 10e-12
BANDWIDTH_PERIODS = 4


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameter_lines(parameters):
    """Overrides of brurx_model, one a line, for the bench's instance."""
    lines = []
    for name, figure in MODEL_PARAMETERS.items():
        value = parameters.get(figure)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"no finite figure {figure}")
        lines.append(f"        .{name.upper():<24}({value:.9g}),")
    return "\n".join(lines) + "\n"


def write_parameters(folder, parameters, corner):
    folder = Path(folder)
    (folder / "brurx_model_parameters.svh").write_text(
        f"// Written by benches/model.py, signoff sim signoff/brurx.toml model --corner {corner}\n"
        + parameter_lines(parameters))


# ------------------------------------------------------------------------------
# Runs of the model
# ------------------------------------------------------------------------------
# Each run compiles the bench with its settings, since Icarus sets parameters
# at compile time, and runs in folder, which holds the parameter file.

def run_model(folder, name, **settings):
    folder = Path(folder).resolve()
    program = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(program)]
    command += [f"-Pbrurx_model_tb.{key}={value}" for key, value in settings.items()]
    command += [str(MODEL), str(BENCH)]
    for step in (command, ["vvp", "-n", program.name]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(folder / f"{name}.log", "a") as record:
            record.write(log)
        if result.returncode != 0 or "error" in log.lower():
            raise MeasureError(f"{step[0]} failed on {name}, see {name}.log")
    return log


def checked_light(folder, records, ipp, ibg):
    """Fails unless the light record of the last run holds records points that follow ipp and ibg."""
    levels, currents_p, currents_n = read_light(Path(folder) / "model_light.txt")
    if len(levels) != records:
        raise MeasureError(f"the light record holds {len(levels)} points, expected {records}")
    check_light(light_figures(levels, currents_p, currents_n), ipp, ibg)


def model_transimpedance(folder):
    """Differential Zt of the model in dBOhm from a small sine on the light."""
    records = SINE_PERIODS * SINE_POINTS
    for name in ("model_sine.txt", "model_light.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    run_model(folder, "sine", MODE=0, FREQUENCY=SINE_FREQUENCY, IPP=SINE_CURRENT, IBG=BACKGROUND,
              PERIODS=SINE_PERIODS, POINTS=SINE_POINTS, LIGHT_RECORDS=records)
    checked_light(folder, records, SINE_CURRENT, BACKGROUND)
    times, values = read_sine(Path(folder) / "model_sine.txt")

    # The differential current's amplitude is half its peak-to-peak value.
    amplitude = sine_amplitude(times, values, SINE_FREQUENCY) / (SINE_CURRENT / 2)
    return 20 * math.log10(amplitude)


def model_response_db(folder, frequency):
    """Differential Zt of the model in dBOhm at frequency, the carrier pole of the light included."""
    points = max(20, round(1 / (frequency * BANDWIDTH_SPACING)))
    (Path(folder) / "model_sine.txt").unlink(missing_ok=True)
    run_model(folder, "sine_bandwidth", MODE=0, FREQUENCY=frequency, IPP=SINE_CURRENT, IBG=BACKGROUND,
              PERIODS=BANDWIDTH_PERIODS, POINTS=points)
    times, values = read_sine(Path(folder) / "model_sine.txt")
    return 20 * math.log10(fitted_amplitude(times, values, frequency) / (SINE_CURRENT / 2))


def model_bandwidth(folder, midband_db, guess, response=model_response_db):
    """Frequency at which the model's Zt falls 3 dB below midband_db, searched around guess."""
    edge = midband_db - 3.0
    low, high = guess / BANDWIDTH_RANGE, guess * BANDWIDTH_RANGE
    if not response(folder, low) > edge > response(folder, high):
        raise MeasureError(f"the model's response does not cross {edge:.3f} dBOhm between {low:.4g} and {high:.4g} Hz")
    for _ in range(BANDWIDTH_STEPS):
        middle = math.sqrt(low * high)
        if response(folder, middle) > edge:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def model_eye(folder, bits=PATTERN):
    """TIA output of the model at its decision instants on the pattern at 8 uA pp."""
    folder = Path(folder)
    for name in ("model_eye.txt", "model_light.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "model_pattern.txt").write_text("".join(f"{bit}\n" for bit in bits))
    run_model(folder, "eye", MODE=2, IPP=EYE_CURRENT, IBG=BACKGROUND, BITS=len(bits), LIGHT_RECORDS=len(bits))
    checked_light(folder, len(bits), EYE_CURRENT, BACKGROUND)
    return read_model_samples(folder / "model_eye.txt", len(bits))


def model_errors(folder, name, ipp, ibg, skip=20, **settings):
    """PRBS7 errors of the model at ipp pp and ibg a rail: errors, latency and bits compared."""
    bits = settings.setdefault("BITS", 1016)
    if bits <= LIGHT_BITS + skip:
        raise MeasureError(f"{name} asks for {bits} bits, too few to record the light and skip {skip}")
    for record in ("model_prbs.txt", "model_light.txt"):
        (Path(folder) / record).unlink(missing_ok=True)
    run_model(folder, name, MODE=1, IPP=ipp, IBG=ibg, LIGHT_RECORDS=LIGHT_BITS, **settings)
    checked_light(folder, LIGHT_BITS, ipp, ibg)
    sent, received = read_prbs(Path(folder) / "model_prbs.txt")
    if len(sent) != bits:
        raise MeasureError(f"{name} recorded {len(sent)} bits")
    return error_count(sent, received, skip)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
# model_zt is the model's own transimpedance, simulated from its parameters.
# The transistor figure it is compared with comes from the AC run of the same
# corner, and only enters the difference. Likewise the model's bandwidth and
# its TIA output at its decisions are simulated, and compared with the
# transistors on the full-overlap bound. eye_diff_pct reads the transistors'
# TIA output at clk_sample, eye_decision_diff_pct at the slicer's decision
# instant, which lies the model's own delay after the clock. The 1.25 Gb/s
# run is judged at tt and printed at every corner. The channel has no
# sampling phase at 1.25 Gb/s, so that run centres the clock on the model.

def corner_supply():
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise MeasureError(f"unreadable SIGNOFF_VDD {os.environ['SIGNOFF_VDD']}") from None


def main():
    try:
        folder, header, netlist = environment()
        corner, vdd = corner_supply()
        parameters = block_parameters(folder, header, netlist)
        bound, devices = bound_netlist(folder, netlist)
        parameters.update(bound_parameters(folder, header, bound))
        parameters.update(clock_to_sample(folder, header, bound, parameters["la_common"], vdd))
        parameters["devices_set"] = devices
        write_parameters(folder, parameters, corner)

        zt_db     = model_transimpedance(folder)
        bandwidth = model_bandwidth(folder, zt_db, parameters["bound_bandwidth"])
        resolution = parameters["clock_to_sample"] - parameters["clock_to_clk_sample"]
        at_clock, at_decision = channel_eye(folder, header, bound, stdcell_path(), vdd, [0.0, resolution])
        model = model_eye(folder)
        eye_pct, eye_bit, eye_swing = eye_difference(at_clock, model)
        figures = {"zt_db":          zt_db,
                   "zt_diff_db":     zt_db - parameters["transistor_zt_db"],
                   "bw_mhz":         bandwidth / 1e6,
                   "bound_bw_mhz":   parameters["bound_bandwidth"] / 1e6,
                   "bw_diff_pct":    100 * (bandwidth / parameters["bound_bandwidth"] - 1),
                   "eye_diff_pct":   eye_pct,
                   "eye_worst_bit":  eye_bit,
                   "eye_swing_mv":   eye_swing * 1e3,
                   "eye_decision_diff_pct": eye_difference(at_decision, model)[0]}
        errors, latency, bits = model_errors(folder, "prbs_1g25", 20e-6, BACKGROUND, BIT_RATE=1.25e9, BITS=1016,
                                             CENTRED=1)
        figures.update({"errors_1g25": errors, "latency_1g25": latency, "bits_1g25": bits})
    except (MeasureError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(parameters.items()):
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
