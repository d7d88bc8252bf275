"""Datasheet plots from whole-circuit rectifier runs (python3 -m measure.plots RUN50 RUN500 OUTDIR)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import rectifier  # noqa: E402
from measure.waveforms import CYCLE_S, read_table  # noqa: E402

COLUMNS = rectifier.COLUMNS + ("vc_on1", "vc_off1", "vc_on2", "vc_off2", "ea", "ramp")


def finish(figure, axis, xlabel, ylabel, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def switching(wave, path, first_cycle=110, cycles=2):
    time = wave["time"]
    inside = (time >= first_cycle * CYCLE_S) & (time <= (first_cycle + cycles) * CYCLE_S)
    t = (time[inside] - first_cycle * CYCLE_S) * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    axes[0].plot(t, wave["ac1"][inside], label="AC1")
    axes[0].plot(t, wave["ac2"][inside], label="AC2")
    axes[0].plot(t, wave["vo"][inside], label="V_O")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(t, wave["gp1"][inside], label="GP1")
    axes[1].plot(t, wave["gp2"][inside], label="GP2")
    axes[1].plot(t, wave["gs"][inside], label="GS")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel(f"time from cycle {first_cycle} (ns)")
    axes[1].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def control_voltages(wave, path):
    time = wave["time"] / CYCLE_S
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for name in ("vc_on1", "vc_off1", "vc_on2", "vc_off2"):
        axis.plot(time, wave[name], label=name.upper())
    finish(figure, axis, "carrier cycle", "V", path)


def regulation(waves, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for label, wave in waves:
        axis.plot(wave["time"] / CYCLE_S, wave["vo"], label=label)
    axis.axhspan(1.746, 1.854, color="0.9")
    finish(figure, axis, "carrier cycle", "V_O (V)", path)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m measure.plots RUN_50_OHM RUN_500_OHM OUTDIR", file=sys.stderr)
        return 2
    heavy, light = (read_table(Path(folder) / "rectifier.txt", COLUMNS) for folder in arguments[:2])
    out = Path(arguments[2])
    out.mkdir(parents=True, exist_ok=True)
    switching(heavy, out / "switching_50ohm.png")
    control_voltages(heavy, out / "control_voltages_50ohm.png")
    regulation([("50 ohm", heavy), ("500 ohm", light)], out / "regulation.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
