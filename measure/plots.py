"""Datasheet curves from the runs of the whole-circuit benches (python3 -m measure.plots --help)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import model, model_check, rectifier, startup, testmode  # noqa: E402
from measure.waveforms import CYCLE_S, crossings, read_table  # noqa: E402

COLUMNS = rectifier.COLUMNS + ("vc_on1", "vc_off1", "vc_on2", "vc_off2", "ea", "ramp")
WINDOW_V = startup.WINDOW_V
SWEEP_OHM = (50, 75, 100, 150, 200, 300, 400, 500)


def finish(figure, axis, xlabel, ylabel, path, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def switching(wave, path, title, first_cycle=110, cycles=2):
    time = wave["time"]
    inside = (time >= first_cycle * CYCLE_S) & (time <= (first_cycle + cycles) * CYCLE_S)
    t = (time[inside] - first_cycle * CYCLE_S) * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for name in ("ac1", "ac2", "vo"):
        axes[0].plot(t, wave[name][inside], label=name.upper())
    axes[0].set_ylabel("V")
    axes[0].set_title(title, fontsize=8)
    axes[0].legend(loc="upper right", fontsize=7)
    for name in ("gp1", "gp2", "gs"):
        axes[1].plot(t, wave[name][inside], label=name.upper())
    axes[1].set_ylabel("V")
    axes[1].set_xlabel(f"time from cycle {first_cycle} (ns)")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def regulation(waves, path, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for label, wave in waves:
        axis.plot(wave["time"] / CYCLE_S, wave["vo"], label=label)
    axis.axhspan(*WINDOW_V, color="0.9")
    finish(figure, axis, "carrier cycle", "V_O (V)", path, title)


def delay_settling(wave, path, title):
    """Control voltages and the residual delay of every edge, cycle by cycle, from empty capacitors."""
    last = int(wave["time"][-1] / CYCLE_S)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for name in ("vc_on1", "vc_off1", "vc_on2", "vc_off2"):
        axes[0].plot(wave["time"] / CYCLE_S, wave[name], label=name.upper())
    axes[0].set_ylabel("V")
    axes[0].set_title(title, fontsize=8)
    axes[0].legend(loc="best", fontsize=7)
    for turn_on, label in ((True, "on-delay"), (False, "off-delay")):
        for side in (1, 2):
            points = [(cycle + 0.5, np.nanmean(found))
                      for cycle in range(1, last)
                      if (found := rectifier.edge_delays(wave, side, turn_on, (cycle, cycle + 1)))
                      and not np.all(np.isnan(found))]
            if points:
                cycle, delay = zip(*points)
                axes[1].plot(cycle, delay, ".", markersize=3, label=f"{label}, side {side}")
    axes[1].axhspan(-2, 2, color="0.9")
    axes[1].set_ylim(-10, 10)
    finish(figure, axes[1], "carrier cycle", "residual delay (ns)", path, "")


def readout(wave, path, title):
    time = wave["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(time, wave["read_out"], "k", label="READ_OUT")
    for name in testmode.CHANNELS:
        axis.plot(time, wave[name], "--", linewidth=0.8, label=name.upper())
    rises = crossings(wave["time"], wave["freeze"], 0.5 * np.max(wave["freeze"]), +1)
    if len(rises):
        for step in testmode.steps(wave, float(rises[0])):
            axis.axvline(1e6 * (step + testmode.READ_DELAY_S), color="0.6", linewidth=0.8)
    finish(figure, axis, "time (us); grey lines are the reads, 2 us after each step", "V", path, title)


def start_up(wave, path, title):
    time = wave["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for name in ("vo", "stu", "vref"):
        axis.plot(time, wave[name], label=name.upper())
    axis.plot(time, wave["gp1"], linewidth=0.4, label="GP1")
    axis.axhspan(*WINDOW_V, color="0.9")
    finish(figure, axis, "time (us)", "V", path, title)


def model_steps(folder, path, title):
    """V_O of the model through the load step and the link drop, from the model bench's own runs."""
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for name, label in (("load_step", "500 to 50 ohm"), ("link_drop", "k 0.2 to 0.1 at 100 ohm")):
        wave = read_table(folder / f"{name}.txt", model.MODEL_COLUMNS)
        time = (wave["time"] - model.SETTLE_CYCLES * CYCLE_S) * 1e6
        shown = time >= -20
        axis.plot(time[shown], wave["vo"][shown], label=label)
    axis.axhspan(*WINDOW_V, color="0.9")
    finish(figure, axis, "time from the change (us)", "V_O (V)", path, title)


def transistor_point(folder):
    """Mean V_O and PCE over the measuring window of a whole-circuit run, or None where it has none."""
    wave = read_table(folder / "rectifier.txt", rectifier.COLUMNS)
    try:
        start, stop, _ = rectifier.pwm_window(wave)
    except rectifier.MeasurementError:
        return None
    return rectifier.mean(wave, "vo", start, stop), rectifier.efficiency(wave, start, stop)


def load_sweep(folder, points, path, title):
    """V_O and PCE of the model against R_L, with the whole-circuit runs as points."""
    image, parameters = folder / "model.vvp", folder / "model_params.txt"
    swept = []
    for rload in SWEEP_OHM:
        table = model.run_model(image, parameters, folder / f"sweep_{rload}.txt", rload=rload,
                                cycles=model_check.MODEL_CYCLES)
        wave = model_check.model_wave(table)
        pce, start, stop = model_check.window_efficiency(wave)
        swept.append((rload, rectifier.mean(wave, "vo", start, stop), pce))
    rload, vo, pce = zip(*swept)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(rload, vo, label="model")
    axes[1].plot(rload, pce, label="model")
    for load, (mean_vo, efficiency) in points.items():
        axes[0].plot(load, mean_vo, "o", color="k")
        axes[1].plot(load, efficiency, "o", color="k", label="transistors" if load == min(points) else None)
    axes[0].axhspan(*WINDOW_V, color="0.9")
    axes[0].set_ylabel("mean V_O (V)")
    axes[0].set_title(title, fontsize=8)
    finish(figure, axes[1], "R_L (ohm)", "PCE (%)", path, "")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--rectifier", nargs=2, type=Path, metavar=("RUN_50", "RUN_500"),
                        help="signoff output folders of the rectifier bench at 50 and 500 ohm")
    parser.add_argument("--testmode", type=Path, metavar="RUN", help="signoff output folder of testmode")
    parser.add_argument("--startup", type=Path, metavar="RUN", help="signoff output folder of startup_zero")
    parser.add_argument("--model", type=Path, metavar="RUN", help="signoff output folder of the model bench")
    parser.add_argument("--model-check", type=Path, metavar="RUN", help="signoff output folder of model_check")
    parser.add_argument("--label", default="", help="the run, printed in each title")
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    if options.rectifier:
        heavy, light = (read_table(folder / "rectifier.txt", COLUMNS) for folder in options.rectifier)
        switching(heavy, options.out / "switching_50ohm.png", f"50 ohm, {options.label}")
        delay_settling(heavy, options.out / "delay_settling_50ohm.png", f"50 ohm, {options.label}")
        regulation([("50 ohm", heavy), ("500 ohm", light)], options.out / "regulation.png", options.label)
    if options.model:
        model_steps(options.model, options.out / "model_steps.png", f"model, {options.label}")
        runs = {200: options.model_check}
        if options.rectifier:
            runs.update({50: options.rectifier[0], 500: options.rectifier[1]})
        points = {load: found for load, folder in runs.items() if folder and (found := transistor_point(folder))}
        load_sweep(options.model, points, options.out / "load_sweep.png", f"model line, transistor points; {options.label}")
    if options.testmode:
        wave = read_table(options.testmode / "testmode.txt", testmode.COLUMNS)
        readout(wave, options.out / "readout.png", options.label)
    if options.startup:
        wave = read_table(options.startup / "startup_zero.txt", startup.COLUMNS)
        start_up(wave, options.out / "startup_zero.png", options.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
