# ==============================================================================
# model.py                 channel model against the transistors, one corner
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

from benches.command import ROOT, environment, printed
from benches.model_blocks import block_parameters
from benches.model_measure import (check_light, error_count, light_figures, read_light, read_prbs, read_sine,
                                   sine_amplitude)
from benches.waveform import MeasureError

MODEL = ROOT / "rtl" / "brurx_model.sv"
BENCH = ROOT / "benches" / "brurx_model_tb.sv"

# Block figures that set a parameter of brurx_model
MODEL_PARAMETERS = [
    "feedback_resistance_p", "feedback_resistance_n",
    "transconductance_p",    "transconductance_n",
    "output_conductance_p",  "output_conductance_n",
    "input_capacitance_p",   "input_capacitance_n",
    "feedback_capacitance_p", "feedback_capacitance_n",
    "output_capacitance_p",  "output_capacitance_n",
    "la_gain", "la_bandwidth", "la_limit",
    "noise_current", "injector_current",
]

# Light as the bench gives it, ipp the differential peak-to-peak current
SINE_FREQUENCY  = 10e6
SINE_CURRENT    = 1e-6
SINE_PERIODS    = 4
SINE_POINTS     = 1000
BACKGROUND      = 10e-6
LIGHT_BITS      = 127


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameter_lines(parameters):
    """Overrides of brurx_model, one a line, for the bench's instance."""
    lines = []
    for name in MODEL_PARAMETERS:
        value = parameters.get(name)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"no finite block figure {name}")
        lines.append(f"        .{name.upper():<24}({value:.9g}),")
    return "\n".join(lines) + "\n"


def write_parameters(folder, parameters):
    folder = Path(folder)
    (folder / "brurx_model_parameters.svh").write_text(
        "// brurx_model_parameters.svh, written by benches/model.py from the block runs\n"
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
    """Differential Zt of the model in dBOhm from a small sine on the light, and the mean pole of its rails."""
    records = SINE_PERIODS * SINE_POINTS
    for name in ("model_sine.txt", "model_light.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    log = run_model(folder, "sine", MODE=0, FREQUENCY=SINE_FREQUENCY, IPP=SINE_CURRENT, IBG=BACKGROUND,
                    PERIODS=SINE_PERIODS, POINTS=SINE_POINTS, LIGHT_RECORDS=records)
    checked_light(folder, records, SINE_CURRENT, BACKGROUND)
    times, values = read_sine(Path(folder) / "model_sine.txt")
    poles = printed(log, ["pole_p", "pole_n"])

    # The differential current's amplitude is half its peak-to-peak value.
    amplitude = sine_amplitude(times, values, SINE_FREQUENCY) / (SINE_CURRENT / 2)
    return 20 * math.log10(amplitude), sum(poles.values()) / 2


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
# corner, and only enters the difference. The 1.25 Gb/s run is judged at tt
# and printed at every corner.

def main():
    try:
        folder, header, netlist = environment()
        parameters = block_parameters(folder, header, netlist)
        write_parameters(folder, parameters)
        zt_db, pole = model_transimpedance(folder)
        figures    = {"zt_db": zt_db, "zt_diff_db": zt_db - parameters["transistor_zt_db"], "pole_hz": pole}
        errors, latency, bits = model_errors(folder, "prbs_1g25", 20e-6, BACKGROUND, BIT_RATE=1.25e9, BITS=1016)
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
