# tiarect

tiarect is a 6.78 MHz single-stage 0X/1X regulating rectifier for the power receiver of a
wirelessly powered implant, designed in IHP SG13G2 with thick-oxide (sg13_hv) transistors, MIM
capacitors and poly resistors. It rectifies the voltage of a parallel-resonant receive coil and
holds V_O at 1.8 V with no linear regulator behind it. The bridge either rectifies (1X) or shorts
the tank (0X), and a PWM loop at one sixteenth of the carrier sets the share of 1X. The two PMOS
diodes of the bridge are switched by comparators whose turn-on and turn-off instants are corrected
by voltage-mode delay compensation, and a production test mode reads the four control voltages of
that compensation out through a buffer.

```
            +----------------------- power_stage ------------------------+
 AC1 o------+ MN1/MN2 cross-coupled   MP1/MP2 PMOS diodes   MS 0X shunt  +------o VO (1 uF, R_L)
 AC2 o------+       ^ GP1                 ^ GP2               ^ GS        |
            +-------|---------------------|-------------------|---------+
               gate_driver            gate_driver          zvs_driver <--- P, CLK1, FORCE_1X, STU
                    ^                     ^                    | EN
   +----------------+--------+  +---------+----------------+
   | halfside 1               |  | halfside 2               |   VC_ON1..2, VC_OFF1..2
   | level_shift x2,          |  | (same)                   |---> readout_mux --> readout_buffer --o READ_OUT
   | sampler x2, error_amp x2,|  |                          |
   | comparator, edge_logic   |  |                          |
   +--------------------------+  +--------------------------+
   clock_comparator (AC1 vs AC2) --CLK1--> level_down --> mode_controller (DVDD, RST_N, TEST) --> level_up
   VO --divider--> pwm_ea (type-II, clamped) --EA--+
   bias --1 uA--> ramp --------------------------+--> pwm_comparator --P--> zvs_driver
   startup (divided diode detector, latched) --STU--> gate drivers, zvs_driver, mode controller reset
```

Every analog block is a hand-written SPICE subcircuit under ip/, one block a file. The mode
controller (rtl/mode_controller.sv) is synthesisable SystemVerilog and runs in ngspice through
d_cosim with Icarus Verilog. The benches under benches/ are plain ngspice decks, and measure/
holds the Python that reads the whole-circuit waveforms and prints the figures.

## Results

The figures below come from `.ci/run` on a clean clone of commit fa71419 (`signoff run
signoff/tiarect.toml`, every block simulated from its schematic with the kit's junction areas and
estimated wire loads). Whole-circuit figures come from the rectifier bench (136 carrier cycles) and
the testmode bench (170 cycles) on the bench link described in doc/datasheet.md. That run ended
SIGNOFF FAIL because signoff/pending was still empty. Every miss below now stands in signoff/pending
with its reason, which should turn the verdict into SIGNOFF OPEN; the clean-clone run of the
commits that did so had not finished when this table was written.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| V_O with ripple, 50 and 500 ohm | 1.746 to 1.854 V | 1.769 to 1.808 V | 1.806 to 1.815 V at 500 ohm; 50 ohm did not finish | 1.780 to 1.814 V | open (slow run time) |
| mean V_O, 50 and 500 ohm | 1.746 to 1.854 V | 1.785, 1.803 V | 1.811 V at 500 ohm | 1.798, 1.808 V | typical met; every corner open |
| PCE at 500 ohm | at least 72 % | 77.2 % | 74.7 % | 69.2 % | missed at fast |
| PCE at 50 ohm (stretch) | at least 88 % | 92.6 % | | | met |
| residual on-delay, 50 ohm | within 2 ns | +2.22 to +2.36 ns | did not finish | +2.02 to +2.20 ns | missed |
| residual off-delay, 50 ohm | within 2 ns | -2.29 to +0.86 ns | did not finish | -0.86 to -0.48 ns | missed at typical |
| sampler and amplifier offset, 20 samples | within 8 mV | -21.4 to +18.3 mV | -20.0 to +15.7 mV | -22.5 to +20.5 mV | missed |
| readout error after each step | within 5 mV | -27.0 mV (VC_OFF1), others within 1.7 mV | did not finish | -32.3 mV (VC_OFF1) | missed |
| pwm_ea phase margin in its network | at least 60 deg | 75.5 deg | 75.0 deg | 76.4 deg | met |
| readout buffer phase margin | at least 60 deg | 70.5 deg | 73.2 deg | 67.4 deg | met |
| control current | at most 500 uA | 211 uA (50 ohm), 184 uA (500 ohm) | | | met |
| bias start-up | at most 15 us | 6.5 us | 7.1 us | 5.9 us | met |
| start-up threshold | 1.0 to 1.4 V | 1.208 V | 1.285 V | 1.136 V | met (signoff sim, startup bench) |
| PWM loop phase margin, model PCE | | | | | model not built yet |
| logic bench, reset test, flow | | | | | not built yet |

The start-up threshold row failed in that run because its deck did not yet follow the corner's
supply. The deck was changed and its figures above come from `signoff sim signoff/tiarect.toml
startup --corner tt,slow,fast` on the schematic. Slow-corner whole-circuit runs take about an
hour, so the CI configuration stops them at its time limit and lists the rows that need them.

## Set-up and commands

The project runs on a machine with ngspice 45 (with d_cosim and Icarus Verilog support), Icarus
Verilog, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the
sign-off command that the project needs. `.ci/run` installs the packages that registries serve
and stops with a message when one of the machine's tools is missing.

| command | what it does |
|---|---|
| `make sim` | builds the mode controller and runs the whole circuit at the typical corner at 50 and 500 ohm, printing its figures |
| `make test` | builds from source, runs the measurement tests, then `signoff run signoff/tiarect.toml` on the whole configuration |

`signoff run` judges every row of the specification's limits (signoff/tiarect.limits.toml, an
exact copy of the locked file) at the typical, slow and fast corners. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason. CI prints that list.

## Documents

- doc/datasheet.md: ports, operation and the main curves
- doc/design_review.rst: the findings of the design review and what covers each
- doc/design_notes.md: design failures met, with cause and fix, and run times
