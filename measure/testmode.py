"""Figures of the testmode bench: readout error after each mux step and the highest V_O."""

import sys

import numpy as np

from measure.waveforms import MeasurementError, crossings, print_figures, value_at

COLUMNS = ("vo", "freeze", "sel0", "sel1", "read_out", "vc_on1", "vc_off1", "vc_on2", "vc_off2")
CHANNELS = ("vc_on1", "vc_off1", "vc_on2", "vc_off2")
READ_DELAY_S = 2e-6


def steps(wave, frozen):
    """Time of each mux step: FREEZE for the first channel, then each change of the select code."""
    time = wave["time"]
    code = (wave["sel0"] > 0.5 * np.max(wave["freeze"])).astype(int) + 2 * (wave["sel1"] > 0.5 * np.max(wave["freeze"])).astype(int)
    found = [frozen]
    for channel in range(1, len(CHANNELS)):
        later = np.nonzero((time > found[-1]) & (code == channel))[0]
        if len(later) == 0:
            raise MeasurementError(f"the mux never steps to channel {channel}")
        found.append(float(time[later[0]]))
    return found


def readout_errors(wave):
    """Readout 2 us after each step less that channel's control voltage as FREEZE rose, in mV.

    The reference is taken before any step, so a kick of the mux on the control capacitor counts as error.
    """
    time = wave["time"]
    rises = crossings(time, wave["freeze"], 0.5 * np.max(wave["freeze"]), +1)
    if len(rises) == 0:
        raise MeasurementError("FREEZE never rises")
    frozen = float(rises[0])
    errors = []
    for channel, step in zip(CHANNELS, steps(wave, frozen)):
        if step + READ_DELAY_S > time[-1]:
            raise MeasurementError(f"the run ends before the read of {channel}")
        held = value_at(time, wave[channel], frozen)
        errors.append(1e3 * (value_at(time, wave["read_out"], step + READ_DELAY_S) - held))
    return errors


def figures(wave):
    found = [("readout_error_mv", error) for error in readout_errors(wave)]
    return found + [("vo_max_v", float(np.max(wave["vo"])))]


def main(arguments):
    return print_figures("testmode", arguments, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
