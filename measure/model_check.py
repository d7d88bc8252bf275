"""The model_check bench: PCE of the averaged model against the whole circuit at 200 ohm, same corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import decks, model, rectifier
from measure.waveforms import MeasurementError, read_table

RLOAD = 200
TRANSISTOR_CYCLES = 72
MODEL_CYCLES = 3000


def model_wave(table):
    """The model's table in the shape of the rectifier's waveform.

    The model gives the mean input power of each half cycle, so it enters as AC1 at that many volts
    with 1 A into the macro, and AC2 carries nothing. GS is written as 0 or 1 and becomes a V_O level.
    """
    wave = dict(table)
    wave["ac1"] = table["pin"]
    wave["iac1"] = np.ones_like(table["pin"])
    wave["ac2"] = np.zeros_like(table["pin"])
    wave["iac2"] = np.zeros_like(table["pin"])
    wave["gs"] = table["gs"] * table["vo"]
    return wave


def window_efficiency(wave):
    """PCE over the rectifier bench's measuring window, and the window's start and length in cycles."""
    start, stop, _ = rectifier.pwm_window(wave)
    return rectifier.efficiency(wave, start, stop), start, stop


def cpu_minutes(log):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise MeasurementError("the transistor run printed no analysis time")
    return float(found[-1]) / 60.0


def check_figures(workdir):
    workdir = Path(workdir)
    settings, rows, shunt, _ = model.block_parameters(workdir)
    parameters = workdir / "model_params.txt"
    model.write_parameters(parameters, settings, rows, shunt)
    image = model.build_model(workdir)
    table = model.run_model(image, parameters, workdir / "model_200.txt", rload=RLOAD, cycles=MODEL_CYCLES)
    model_pce, _, _ = window_efficiency(model_wave(table))

    log = decks.run("benches/rectifier.sp", workdir, {"rload": RLOAD, "cycles": TRANSISTOR_CYCLES})
    wave = read_table(workdir / "rectifier.txt", rectifier.COLUMNS)
    transistor_pce, start, stop = window_efficiency(wave)
    cycle = 1.0 / 6.78e6
    return [("pce_error_pp", model_pce - transistor_pce), ("pce_model_pct", model_pce),
            ("pce_transistor_pct", transistor_pce), ("transistor_window_start_cycle", start / cycle),
            ("transistor_window_cycles", (stop - start) / cycle), ("transistor_cpu_min", cpu_minutes(log))]


def main(arguments):
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = check_figures(workdir)
    except (MeasurementError, decks.SimulationError, subprocess.CalledProcessError) as error:
        print(f"model_check bench failed: {error}", file=sys.stderr)
        return 1
    print(f"PCE at {RLOAD} ohm of the real-number model and of the whole circuit (schematic), same corner")
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
