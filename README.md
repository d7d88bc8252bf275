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
holds the Python that reads the whole-circuit waveforms and prints the figures. model/ holds the
averaged real-number model in SystemVerilog, whose parameters come from block runs at each corner,
and flow/ takes the mode controller through the stock OpenROAD flow for ihp-sg13g2.

## Results

The figures below come from run D, `make test` with the circuit of commit e752b48 on eight slots
(in the working tree, not a clean clone), which runs `signoff run` on signoff/tiarect.toml and
signoff/halfside.toml. Every block is simulated from its schematic with the kit's junction areas and
estimated wire loads, unless a row says extracted or drawn. Whole-circuit figures come from the
rectifier bench (118 carrier cycles at 50 ohm, and at 500 ohm until two cycles after the third
burst start) and the testmode bench (170 cycles) on the bench link described in the datasheet,
model figures from the averaged model with its parameters from block runs at the same corner. The
run took 71 minutes. It ended SIGNOFF FAIL for the whole circuit only because the pending row of the
re-arm row, which it met, was still listed (the row is removed since), and SIGNOFF OPEN for the drawn
half side (Design notes, Second turn-on after a turn-off).

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| V_O with ripple, 50 ohm | 1.746 to 1.854 V | 1.795 to 1.822 V | 1.790 to 1.824 V | 1.758 to 1.797 V | met |
| V_O with ripple, 500 ohm | 1.746 to 1.854 V | 1.794 to 1.810 V | 1.802 to 1.819 V | 1.800 to 1.817 V | met |
| mean V_O, 50 and 500 ohm | 1.746 to 1.854 V | 1.810, 1.814 V | 1.814, 1.822 V | 1.779, 1.811 V | met |
| PCE at 500 ohm | at least 72 % | 80.3 % | 83.5 % | 79.4 % | met |
| PCE at 50 ohm (stretch) | at least 88 % | 93.9 % | | | met |
| residual on-delay, 50 ohm, cycles 100 to 116 | within 2 ns | +0.17 to +0.57 ns | +0.42 to +0.64 ns | +0.15 to +0.62 ns | met |
| residual off-delay, 50 ohm, cycles 100 to 116 | within 2 ns | -2.48 to +1.13 ns | -1.89 to +0.97 ns | -1.49 to +1.20 ns | missed at tt |
| PMOS turn-ons in a half cycle of 1X, 50 ohm, from cycle 30 | at most 1 | 1 | 1 | 1 | met |
| the same, drawn half sides | at most 1 | 1 | 1 | run stopped at cycle 94.6 | no value at fast |
| turn-ons after an early release, re-arm bench, schematic and extracted | at most 1 | 1 | 1 | 1 | met |
| sampler and amplifier offset, 20 samples | within 8 mV | -9.54 to +9.31 mV | -9.03 to +9.19 mV | -10.71 to +9.70 mV | missed |
| the same, extracted, 20 samples | within 8 mV | -13.62 to +3.37 mV | -13.16 to +3.30 mV | -14.62 to +4.00 mV | missed |
| readout error after each step | within 5 mV | -1.87 to +2.62 mV | -2.22 to +1.95 mV | -7.44 to +3.20 mV | missed at fast |
| pwm_ea phase margin in its network | at least 60 deg | 78.7 deg | 81.1 deg | 75.7 deg | met |
| PWM loop phase margin, model | at least 50 deg | 58.1 deg | 58.4 deg | 65.9 deg | met |
| model PCE less transistor PCE, 200 ohm | within 3 pp | +2.28 pp | +1.09 pp | +1.40 pp | met |
| control current, 50 and 500 ohm | at most 500 uA | 218, 115 uA | | | met |
| readout buffer phase margin | at least 60 deg | 70.5 deg | 73.2 deg | 67.4 deg | met |
| bias start-up | at most 15 us | 6.5 us | 7.1 us | 5.9 us | met |
| start-up threshold | 1.0 to 1.4 V | 1.208 V | 1.285 V | 1.136 V | met |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | met |
| routed violations, worst slack at slow and fast | 0, at least 0 ns | 0, +0.10 ns | | | met |

At 500 ohm each burst lifts V_O by about 30 mV and the loop then skips periods, so the run goes on
until its third burst start and its measuring window begins with the first burst after the start
(cycle 4 at tt and fast, 19.5 at slow). The residual off-delay settles where AC only grazes
V_O just before GP rises, and the gate's kick then lifts AC by about 12 mV, so the measured delay
of an edge jumps between about +0.6 and -1.5 ns for sub-millivolt differences. The looser
relative tolerance of the whole-circuit decks (5e-3, for run time) pushes more edges into the early
mode: a reference run at 2e-3 gave -1.88 to +1.40 ns at tt (Design notes, Off-delay near zero
current). At the fast corner forced 1X lifts V_O to 2.0 V and winds VC_ON up to about 1.71 V, where
VC_ON follows V_O through capacitance and the readout misses by up to 7.4 mV (Design notes,
Control-voltage droop after FREEZE at fast). The model's PWM margin and its PCE at 200 ohm moved by
up to 12 degrees and 1.3 points with block parameters that changed by under 0.05 %, so those figures
resolve only to that much.

The comparator is re-armed only after AC has fallen below about 0.75 V, so each PMOS turns on once a
half cycle, also when the off-offset releases it with current still flowing. The half side is drawn
and clean in DRC and LVS. Its extracted offsets miss the row by 8 of 120 values; the redrawn
comparator changed the order of the extracted devices, so each seed now draws different mismatch
(run C had 2 of 120 outside with the same spread). The whole circuit runs with the drawn half sides
only for the turn-on row. At tt and slow it turns each PMOS on once a half cycle, but its worst
off-delay is -6.3 ns, and the run at fast stops with 'timestep too small' at cycle 94.6, with one
turn-on a half cycle up to there (halfside_extracted_in_models and halfside:spec:turn_ons in
signoff/pending).

## Set-up and commands

The project runs on a machine with ngspice 45 (with d_cosim and Icarus Verilog support), Icarus
Verilog, KLayout, Magic, Netgen, Yosys and OpenROAD with its stock flow under FLOW_HOME, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and `signoff`, the
sign-off command that the project needs. `.ci/run` installs the packages that registries serve
and stops with a message when one of the machine's tools is missing.

| command | what it does |
|---|---|
| `make sim` | builds the mode controller and runs the whole circuit at the typical corner at 50 and 500 ohm, printing its figures |
| `make test` | builds the mode controller and the drawn half side from source, runs the measurement tests, then `signoff run` on both configurations in signoff/ at once, sharing the cores |
| `make layout` | draws the half side into build/layout/halfside.gds |
| `make crossings` | runs every block bench at the four crossings of the specification's ranges (benches/crossings.toml), outside CI |
| `make startup-zero` | runs the whole circuit from V_O = 0 at 50 ohm and the slow corner (about three CPU-hours), outside CI |
| `make plots` | draws the datasheet's curves into doc/img from the typical-corner runs that `make test` leaves in build/ |

`signoff run` judges every row of the specification's limits (signoff/tiarect.limits.toml and
signoff/halfside.limits.toml, exact copies of the locked files) at the typical, slow and fast
corners. signoff/halfside.toml also checks the drawn half side for DRC and LVS, simulates it
extracted, and runs the whole circuit at 50 ohm with the extracted half sides for the turn-on row.
The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason. CI prints that list.

## Documents

- doc/datasheet.md: ports, operation and the main curves
- doc/design_review.rst: the findings of the design review and what covers each
- doc/design_notes.md: design failures met, with cause and fix, and run times
