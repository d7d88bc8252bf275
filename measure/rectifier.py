"""Figures of the rectifier bench: regulation, efficiency, residual delays and control current."""

import sys

import numpy as np

from measure.waveforms import CYCLE_S, MeasurementError, crossings, crossings_of, integral, read_table

COLUMNS = ("vo", "ac1", "ac2", "iac1", "iac2", "iload", "gp1", "gp2", "gs", "ramp_rst", "ictl", "idvdd", "idrv")
RIPPLE_CYCLES = (104, 136)
DELAY_CYCLES = (100, 116)
MATCH_S = 30e-9


def pwm_window(wave, periods=2):
    """Start and end of the last whole PWM periods of the run, bounded by RAMP_RST rising edges."""
    reset = wave["ramp_rst"]
    edges = crossings(wave["time"], reset, 0.5 * np.max(reset), +1)
    if len(edges) < periods + 1:
        raise MeasurementError(f"{len(edges)} RAMP_RST edges, fewer than the {periods + 1} that bound {periods} periods")
    return edges[-periods - 1], edges[-1], edges


def ripple(wave):
    time, vo = wave["time"], wave["vo"]
    start, stop = (cycle * CYCLE_S for cycle in RIPPLE_CYCLES)
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.3f} us, before cycle {RIPPLE_CYCLES[1]}")
    inside = (time >= start) & (time <= stop)
    return float(np.min(vo[inside])), float(np.max(vo[inside]))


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
    inside = (time >= start) & (time <= stop) & (wave["gs"] < 0.5 * np.max(wave["vo"]))
    if not np.any(inside):
        raise MeasurementError("no 1X sample in the window")
    peak = np.max(np.abs(wave["ac1"] - wave["ac2"])[inside])
    return 100.0 * mean(wave, "vo", start, stop) / peak


def edge_delays(time, gate, node, vo, start, stop, turn_on):
    """Residual delay of each gate edge in [start, stop): t(GP crosses V_O/2) less t(AC crosses V_O).

    A turn-on is GP falling with AC rising; a turn-off is GP rising with AC falling. An edge with no AC
    crossing within MATCH_S is a runt and gives nan, so that the figure fails rather than drops out.
    """
    direction = -1 if turn_on else +1
    gate_edges = crossings_of(time, gate, 0.5 * vo, direction)
    node_edges = crossings_of(time, node, vo, -direction)
    found = []
    for edge in gate_edges[(gate_edges >= start) & (gate_edges < stop)]:
        if len(node_edges) == 0:
            found.append(float("nan"))
            continue
        nearest = node_edges[np.argmin(np.abs(node_edges - edge))]
        found.append((edge - nearest) * 1e9 if abs(edge - nearest) <= MATCH_S else float("nan"))
    return found


def delays(wave):
    time, vo = wave["time"], wave["vo"]
    start, stop = (cycle * CYCLE_S for cycle in DELAY_CYCLES)
    on, off = [], []
    for gate, node in (("gp1", "ac1"), ("gp2", "ac2")):
        on += edge_delays(time, wave[gate], wave[node], vo, start, stop, turn_on=True)
        off += edge_delays(time, wave[gate], wave[node], vo, start, stop, turn_on=False)
    return on, off


def gs_sets(wave, edges):
    """The most GS rising edges in any whole PWM period: one means no chatter."""
    sets = crossings(wave["time"], wave["gs"], 0.5 * np.max(wave["vo"]), +1)
    counts = [int(np.sum((sets >= a) & (sets < b))) for a, b in zip(edges[:-1], edges[1:])]
    return max(counts) if counts else 0


def figures(wave):
    """(name, value) pairs in print order; a name may repeat, as every value is judged."""
    low, high = ripple(wave)
    start, stop, edges = pwm_window(wave)
    on, off = delays(wave)
    found = [("vo_v", low), ("vo_v", high), ("vo_mean_v", mean(wave, "vo", start, stop)),
             ("pce_pct", efficiency(wave, start, stop)), ("vcr_pct", conversion_ratio(wave, start, stop))]
    found += [("delay_on_ns", value) for value in on or [float("nan")]]
    found += [("delay_off_ns", value) for value in off or [float("nan")]]
    found += [("icontrol_ua", 1e6 * (mean(wave, "ictl", start, stop) + mean(wave, "idvdd", start, stop))),
              ("idrive_ua", 1e6 * mean(wave, "idrv", start, stop)),
              ("gs_sets_max", gs_sets(wave, edges[(edges >= start) & (edges <= stop)])),
              ("window_start_cycle", start / CYCLE_S)]
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.rectifier WAVEFORM_FILE", file=sys.stderr)
        return 2
    try:
        found = figures(read_table(arguments[0], COLUMNS))
    except MeasurementError as error:
        print(f"rectifier measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
