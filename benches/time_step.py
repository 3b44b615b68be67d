# ==============================================================================
# time_step.py              channel figures against the transient time step
# ==============================================================================

import pathlib
import re
import sys

from benches.waveform import MeasureError

STEP    = re.compile(r"time_step_(\d+(?:\.\d+)?)p$")
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FIGURES = ["errors", "setup_margin_ns", "hold_margin_ns", "settle_ps", "sample_setup_ui", "sample_hold_ui"]


def step_figures(folder):
    """{time step in ps: {figure: value}} of the channel_prbs run folders under folder."""
    found = {}
    for path in pathlib.Path(folder).rglob("*"):
        match = STEP.search(path.name)
        if not (match and path.is_dir()):
            continue
        log = path / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        printed = dict(FIGURE.findall(log.read_text()))
        try:
            found[float(match.group(1))] = {name: float(printed[name]) for name in FIGURES}
        except KeyError as missing:
            raise MeasureError(f"{log} prints no {missing.args[0]}") from None
        except ValueError as error:
            raise MeasureError(f"{log}: {error}") from None
    if len(found) < 2:
        raise MeasureError(f"fewer than two time steps under {folder}")
    return found


def table(found):
    """Lines of the record, each figure at each step and its move from the finest step."""
    steps = sorted(found)
    finest = found[steps[0]]
    lines = [f"{'figure':<18}" + "".join(f"{f'{step:g} ps':>12}" for step in steps) + f"{'largest move':>14}"]
    for name in FIGURES:
        values = [found[step][name] for step in steps]
        move = max(abs(value - finest[name]) for value in values)
        lines.append(f"{name:<18}" + "".join(f"{value:>12.5g}" for value in values) + f"{move:>14.4g}")
    return lines


if __name__ == "__main__":
    try:
        folder, record = sys.argv[1], pathlib.Path(sys.argv[2])
        lines = sys.argv[3:] + table(step_figures(folder))
    except (MeasureError, IndexError) as error:
        sys.exit(f"time_step: {error}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    record.write_text(text)
