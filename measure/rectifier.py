"""Figures of the rectifier bench: regulation, efficiency, residual delays and control current."""

import sys

import numpy as np

from measure.waveforms import CYCLE_S, MeasurementError, crossings, crossings_of, integral, print_figures

COLUMNS = ("vo", "ac1", "ac2", "iac1", "iac2", "iload", "gp1", "gp2", "gs", "ramp_rst", "ictl", "idvdd", "idrv",
           "win_on1", "win_off1", "win_on2", "win_off2")
MIN_RUN_CYCLES = 64
CLOSING_CYCLES = 32
DELAY_CYCLES = (100, 116)
TURN_ON_FROM_CYCLE = 30
MATCH_S = 30e-9
REARM_V = 0.02


def logic_high(wave, name):
    """Samples at which a VO_CTL-level signal is above half of V_O."""
    return wave[name] > 0.5 * wave["vo"]


def logic_edges(wave, name, direction):
    """Times at which a VO_CTL-level signal crosses half of V_O, rising (+1) or falling (-1)."""
    return crossings_of(wave["time"], wave[name], 0.5 * wave["vo"], direction)


def closing_window(wave):
    """The last 32 carrier cycles of the run, where ripple is read.

    The run's length is the deck's: 118 cycles at 50 ohm, and at 500 ohm two cycles past the third
    burst start. A run shorter than twice the window is a cut run.
    """
    time = wave["time"]
    if time[-1] < MIN_RUN_CYCLES * CYCLE_S:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.3f} us, before cycle {MIN_RUN_CYCLES}")
    return time[-1] - CLOSING_CYCLES * CYCLE_S, time[-1]


def ripple(wave):
    start, stop = closing_window(wave)
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    return float(np.min(wave["vo"][inside])), float(np.max(wave["vo"][inside]))


def skipped(wave, start, stop):
    """A PWM period is skipped when GS stays high through the whole of it."""
    inside = (wave["time"] >= start) & (wave["time"] < stop)
    return bool(np.all(logic_high(wave, "gs")[inside]))


def burst_starts(wave, edges):
    """The first fall of GS (0X to 1X) in each PWM period that has one, the last one open to the run's end."""
    falls = logic_edges(wave, "gs", -1)
    found = []
    for start, stop in zip(edges, list(edges[1:]) + [np.inf]):
        inside = falls[(falls >= start) & (falls < stop)]
        if len(inside):
            found.append(inside[0])
    return np.array(found)


def pwm_window(wave):
    """Start and end of the measuring window, and the bounds of its intervals.

    With no skipped period among the last two, the window is those two whole PWM periods, bounded by
    RAMP_RST rising edges. Where periods are skipped, two periods may hold zero, one or two bursts, so
    the window runs instead from one burst start to the second burst start after it.
    """
    edges = crossings(wave["time"], wave["ramp_rst"], 0.5 * np.max(wave["ramp_rst"]), +1)
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} RAMP_RST edges, fewer than the 3 that bound 2 periods")
    bounds = edges
    if any(skipped(wave, start, stop) for start, stop in zip(edges[-3:-1], edges[-2:])):
        bounds = burst_starts(wave, edges)
        if len(bounds) < 3:
            raise MeasurementError(f"{len(bounds)} burst starts, fewer than the 3 that bound 2 burst intervals")
    return bounds[-3], bounds[-1], bounds


def efficiency(wave, start, stop):
    """PCE in percent: energy into R_L and C_L (so a change of C_L's charge counts) over energy into AC1 and AC2."""
    time = wave["time"]
    delivered = integral(time, wave["vo"] * wave["iload"], start, stop)
    taken = integral(time, wave["ac1"] * wave["iac1"] + wave["ac2"] * wave["iac2"], start, stop)
    if taken <= 0:
        raise MeasurementError(f"the rectifier took {taken:.3g} J from its input")
    return 100.0 * delivered / taken


def mean(wave, name, start, stop):
    return integral(wave["time"], wave[name], start, stop) / (stop - start)


def conversion_ratio(wave, start, stop):
    """VCR in percent: mean V_O over the peak of AC1 minus AC2 while the bridge rectifies (GS low)."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop) & ~logic_high(wave, "gs")
    if not np.any(inside):
        raise MeasurementError("no 1X sample in the window")
    peak = np.max(np.abs(wave["ac1"] - wave["ac2"])[inside])
    return 100.0 * mean(wave, "vo", start, stop) / peak


def node_crossings(time, difference, direction):
    """Crossings of zero by AC less V_O, each counted once the node has been REARM_V on the other side.

    The rearm keeps a node that dithers about V_O during a slow edge from counting one edge twice.
    """
    candidates = crossings(time, difference, 0.0, direction)
    armed_at = time[difference * direction < -REARM_V]
    found, last = [], -np.inf
    for when in candidates:
        position = np.searchsorted(armed_at, last, side="right")
        if position < len(armed_at) and armed_at[position] < when:
            found.append(when)
            last = when
    return np.array(found)


def edge_delays(wave, side, turn_on, cycles=DELAY_CYCLES):
    """Residual delays in cycles 100 to 116 (or those given) for one side and one edge, in ns, positive late.

    A delay is t(GP crosses V_O/2) less t(AC crosses V_O in the same sense: rising for a turn-on, falling
    for a turn-off). Every AC crossing with GS low needs its GP edge within MATCH_S, and every GP edge
    needs its AC crossing; either one alone gives nan, so a stuck gate or a runt fails the figure. A
    run that ends inside the window gives nan too.
    """
    time, vo = wave["time"], wave["vo"]
    start, stop = (cycle * CYCLE_S for cycle in cycles)
    if time[-1] < stop:
        return [float("nan")]
    direction = +1 if turn_on else -1
    node = node_crossings(time, wave[f"ac{side}"] - vo, direction)
    gate = logic_edges(wave, f"gp{side}", -direction)
    measured = node[(node >= start) & (node < stop)]
    measured = measured[np.interp(measured, time, wave["gs"]) < 0.5 * np.interp(measured, time, vo)]
    found = [nearest_gap(gate, when) for when in measured]
    found += [float("nan") for when in gate[(gate >= start) & (gate < stop)] if np.isnan(nearest_gap(node, when))]
    return found


def half_cycles(time, ac, vo, start):
    """Bounds of one side's half cycles from start to the end of the run, each ending where AC falls through V_O/2.

    A turn-on that follows a turn-off before AC has gone low so lies in the same half cycle.
    """
    ends = node_crossings(time, ac - 0.5 * vo, -1)
    return np.concatenate(([start], ends[ends > start], [time[-1]]))


def turn_ons_per_conduction(time, ac, vo, gp, start, enabled=None):
    """GP falls in each half cycle of one side from start on; enabled(times) selects the falls that count."""
    falls = crossings_of(time, gp, 0.5 * vo, -1)
    falls = falls[falls >= start]
    if enabled is not None:
        falls = falls[enabled(falls)]
    return np.histogram(falls, bins=half_cycles(time, ac, vo, start))[0]


def turn_ons_max(wave, side, cycle=TURN_ON_FROM_CYCLE):
    """The most turn-ons of one side in any half cycle with GS low, from cycle 30; nan with none at all."""
    time, vo = wave["time"], wave["vo"]

    def bridge_rectifies(times):
        return np.interp(times, time, wave["gs"]) < 0.5 * np.interp(times, time, vo)

    counts = turn_ons_per_conduction(time, wave[f"ac{side}"], vo, wave[f"gp{side}"], cycle * CYCLE_S,
                                     bridge_rectifies)
    return int(np.max(counts)) if np.sum(counts) else float("nan")


def nearest_gap(events, when):
    """Time from when to the nearest of events in ns, or nan if none lies within MATCH_S."""
    if len(events) == 0:
        return float("nan")
    gap = events[np.argmin(np.abs(events - when))] - when
    return gap * 1e9 if abs(gap) <= MATCH_S else float("nan")


def delays(wave):
    on, off = [], []
    for side in (1, 2):
        on += edge_delays(wave, side, turn_on=True)
        off += edge_delays(wave, side, turn_on=False)
    return on, off


def gs_sets(wave, bounds):
    """The most GS rising edges in any interval of the window: one means no chatter."""
    sets = logic_edges(wave, "gs", +1)
    counts = [int(np.sum((sets >= a) & (sets < b))) for a, b in zip(bounds[:-1], bounds[1:])]
    return max(counts)


def window_openings(wave, start, stop):
    """Openings of each error-amplifier window in the measuring window: on1, off1, on2, off2."""
    found = []
    for name in ("win_on1", "win_off1", "win_on2", "win_off2"):
        rises = logic_edges(wave, name, +1)
        found.append(int(np.sum((rises >= start) & (rises < stop))))
    return found


def figures(wave):
    """(name, value) pairs in print order; a name may repeat, as every value is judged."""
    low, high = ripple(wave)
    start, stop, bounds = pwm_window(wave)
    middle = bounds[-2]
    on, off = delays(wave)
    drift = mean(wave, "vo", middle, stop) - mean(wave, "vo", start, middle)
    found = [("vo_v", low), ("vo_v", high), ("vo_mean_v", mean(wave, "vo", start, stop)),
             ("vo_drift_mv", 1e3 * drift),
             ("pce_pct", efficiency(wave, start, stop)), ("vcr_pct", conversion_ratio(wave, start, stop))]
    found += [("delay_on_ns", value) for value in on or [float("nan")]]
    found += [("delay_off_ns", value) for value in off or [float("nan")]]
    found += [("icontrol_ua", 1e6 * (mean(wave, "ictl", start, stop) + mean(wave, "idvdd", start, stop))),
              ("idrive_ua", 1e6 * mean(wave, "idrv", start, stop)),
              ("gs_sets_max", gs_sets(wave, bounds[(bounds >= start) & (bounds <= stop)]))]
    found += [("turn_ons_max", turn_ons_max(wave, side)) for side in (1, 2)]
    found += [("window_openings", count) for count in window_openings(wave, start, stop)]
    found += [("window_start_cycle", start / CYCLE_S), ("window_cycles", (stop - start) / CYCLE_S)]
    return found


def main(arguments):
    return print_figures("rectifier", arguments, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
