"""Figures of the start-up from V_O = 0: STU, the first active PMOS edges and the end state."""

import sys

import numpy as np

from measure.rectifier import logic_edges
from measure.waveforms import CYCLE_S, MeasurementError, print_figures, value_at

COLUMNS = ("vo", "gp1", "gp2", "gs", "stu", "vref", "rst_n")
WINDOW_V = (1.746, 1.854)


def figures(wave):
    time = wave["time"]
    stu_rises = logic_edges(wave, "stu", +1)
    stu_rises = stu_rises[stu_rises > 0]
    if len(stu_rises) == 0:
        raise MeasurementError("STU never rises")
    # STU is latched, so start-up is its last rise. While V_O is still a few mV, STU and GP sit
    # near half of V_O and cross it without meaning.
    stu = float(stu_rises[-1])
    found = [("stu_us", 1e6 * stu), ("vo_at_stu_v", value_at(time, wave["vo"], stu))]

    for side in ("gp1", "gp2"):
        # each fall of a PMOS gate below half of V_O is an active turn-on
        edges = logic_edges(wave, side, -1)
        edges = edges[edges > stu]
        if len(edges) == 0:
            raise MeasurementError(f"{side.upper()} never switches after STU")
        found.append((f"first_{side}_us", 1e6 * float(edges[0])))
        found.append((f"{side}_edges", float(len(edges))))

    inside = np.nonzero((wave["vo"] >= WINDOW_V[0]) & (wave["vo"] <= WINDOW_V[1]))[0]
    if len(inside):
        found.append(("window_us", 1e6 * float(time[inside[0]])))
    found.append(("vo_end_v", float(wave["vo"][-1])))
    found.append(("cycles", float(time[-1] / CYCLE_S)))
    return found


def main(arguments):
    return print_figures("startup", arguments, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
