"""Figures of the halfside_rearm bench: turn-ons in each half cycle and the lift of AC after each release."""

import sys

import numpy as np

from measure.rectifier import half_cycles, turn_ons_per_conduction
from measure.waveforms import CYCLE_S, MeasurementError, crossings_of, print_figures

COLUMNS = ("ac", "vo", "gp")
FROM_CYCLE = 5
LIFT_WINDOW_S = 10e-9


def release_lift(wave, start):
    """The least, over the half cycles from start on, of the highest AC less V_O within 10 ns after the first release.

    Later releases in a half cycle are left out, because they follow extra turn-ons, which turn_ons_max counts.
    """
    time = wave["time"]
    above = wave["ac"] - wave["vo"]
    releases = crossings_of(time, wave["gp"], 0.5 * wave["vo"], +1)
    releases = releases[(releases >= start) & (releases + LIFT_WINDOW_S <= time[-1])]
    bounds = half_cycles(time, wave["ac"], wave["vo"], start)
    first = [group[0] for group in np.split(releases, np.searchsorted(releases, bounds)) if len(group)]
    if not first:
        raise MeasurementError("no release of MP after the settling cycles")
    return min(float(np.max(above[(time >= when) & (time <= when + LIFT_WINDOW_S)])) for when in first)


def figures(wave):
    start = FROM_CYCLE * CYCLE_S
    counts = turn_ons_per_conduction(wave["time"], wave["ac"], wave["vo"], wave["gp"], start)
    most = int(np.max(counts)) if np.sum(counts) else float("nan")
    return [("turn_ons_max", most), ("release_lift_mv", 1e3 * release_lift(wave, start))]


def main(arguments):
    return print_figures("halfside_rearm", arguments, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
