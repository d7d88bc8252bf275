"""Figures of tiarect's whole-circuit benches, taken from the waveforms that ngspice writes."""
