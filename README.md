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

Figures come from five sets of runs, each named in the table by its letter. Every block is simulated
from its schematic with the kit's junction areas and estimated wire loads, unless a row says
extracted.

| run | what was run |
|---|---|
| A | `.ci/run` on a clean clone of commit ac453a6 (KLU solver, reltol 2e-3), eight simulations at once |
| B | `signoff sim signoff/tiarect.toml rectifier --corner slow --at rload=50` at commit f1c9efe (sparse solver, reltol 2e-3) |
| C | `signoff sim signoff/tiarect.toml model --corner C` and `model_check --corner tt` at commit bc64369 |
| D | `signoff sim signoff/tiarect.toml logic flow --corner tt` at commit 551c78c |
| F | `signoff sim signoff/tiarect.toml rectifier --corner tt --at rload=500 --at cycles=300` at commit b95ba5d (KLU solver, reltol 2e-3), outside CI |

Whole-circuit figures come from the rectifier bench (136 carrier cycles) and the testmode bench
(170 cycles) on the bench link described in doc/datasheet.md. At 500 ohm the loop skips five to
six periods after each burst, so the 136-cycle runs of CI hold too few bursts for a measuring
window, and the 500 ohm figures come from one 300-cycle run at tt outside CI. The half side is drawn, clean
in DRC and LVS, but its extracted offset misses the row, so the whole-circuit benches still
simulate its schematic.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| V_O with ripple, 50 ohm | 1.746 to 1.854 V | 1.797 to 1.824 V (A) | 1.787 to 1.820 V (B) | 1.766 to 1.800 V (A) | met at 50 ohm, open at 500 ohm |
| mean V_O, 50 ohm | 1.746 to 1.854 V | 1.812 V (A) | 1.810 V (B) | 1.782 V (A) | met at 50 ohm, open at 500 ohm |
| PCE at 500 ohm | at least 72 % | 81.6 % (F) | not measured | not measured | open (slow, fast, and in CI) |
| V_O with ripple, 500 ohm | 1.746 to 1.854 V | 1.803 to 1.820 V (F) | not measured | not measured | open (slow, fast, and in CI) |
| PCE at 50 ohm (stretch) | at least 88 % | 93.9 % (A) | 94.2 % (B) | 92.9 % (A) | met |
| residual on-delay, 50 ohm, cycles 100 to 116 | within 2 ns | +0.19 to +0.56 ns (A) | +0.27 to +0.55 ns (B) | +0.16 to +0.60 ns (A) | met |
| residual off-delay, 50 ohm, cycles 100 to 116 | within 2 ns | +0.62 to +1.15 ns (A) | -1.88 to +0.94 ns (B) | +0.66 to +1.41 ns (A) | met (the 1 ns stretch row is missed) |
| sampler and amplifier offset, 20 samples | within 8 mV | -13.1 to +11.1 mV (A) | -12.0 to +10.5 mV (A) | -14.1 to +11.9 mV (A) | missed |
| the same, extracted, nominal | within 8 mV | +21.1, -16.8 mV | +20.2, -16.7 mV | +21.6, -17.4 mV | missed |
| readout error after each step | within 5 mV | -5.85 mV on VC_ON1, others within 2.6 mV (A) | not measured | -104 and -234 mV on VC_ON1 and VC_ON2 (A) | missed |
| pwm_ea phase margin in its network | at least 60 deg | 95.5 deg (A) | 96.7 deg (A) | 94.0 deg (A) | met |
| PWM loop phase margin, model | at least 50 deg | 67.1 deg (C) | 47.8 deg (C) | 61.2 deg (C) | missed at slow |
| model PCE less transistor PCE, 200 ohm | within 3 pp | +2.32 pp (C) | not measured | not measured | met at tt |
| control current | at most 500 uA | 215 uA at 50 ohm (A), 115 uA at 500 ohm (F) | | | met |
| readout buffer phase margin | at least 60 deg | 70.5 deg (A) | 73.2 deg (A) | 67.4 deg (A) | met |
| bias start-up | at most 15 us | 6.5 us (A) | 7.1 us (A) | 5.9 us (A) | met |
| start-up threshold | 1.0 to 1.4 V | 1.208 V (A) | 1.285 V (A) | 1.136 V (A) | met |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 (D) | | | met |
| routed violations, worst slack at slow and fast | 0, at least 0 ns | 0, +0.11 ns (D) | | | met |

The extracted offsets are single nominal runs (`signoff sim signoff/halfside.toml halfside_dc
--corner C --samples 0`); the 20-sample run of signoff/halfside.toml in run A gave -30.2 to
+32.9 mV. The drawn half side gives zero DRC errors and an LVS match in signoff/halfside.toml.
At fast, forced 1X lifts V_O to 2.0 V and VC_ON to 1.78 V, and after FREEZE VC_ON follows V_O
down instead of holding, which is why its readout misses there. The model figures come from the
averaged model with its parameters from block runs at each corner. The slow corner's whole
circuit runs since the whole-circuit decks moved from KLU to the sparse solver (doc/design_notes.md).

## Set-up and commands

The project runs on a machine with ngspice 45 (with d_cosim and Icarus Verilog support), Icarus
Verilog, KLayout, Magic, Netgen, Yosys and OpenROAD with its stock flow under FLOW_HOME, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and `signoff`, the
sign-off command that the project needs. `.ci/run` installs the packages that registries serve
and stops with a message when one of the machine's tools is missing.

| command | what it does |
|---|---|
| `make sim` | builds the mode controller and runs the whole circuit at the typical corner at 50 and 500 ohm, printing its figures |
| `make test` | builds the mode controller and the drawn half side from source, runs the measurement tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the half side into build/layout/halfside.gds |
| `make crossings` | runs every block bench at the four crossings of the specification's ranges (benches/crossings.toml), outside CI |
| `make startup-zero` | runs the whole circuit from V_O = 0 at 50 ohm and the slow corner (about two CPU-hours), outside CI |
| `make plots` | draws the datasheet's curves into doc/img from the typical-corner runs that `make test` leaves in build/ |

`signoff run` judges every row of the specification's limits (signoff/tiarect.limits.toml and
signoff/halfside.limits.toml, exact copies of the locked files) at the typical, slow and fast
corners. signoff/halfside.toml also checks the drawn half side for DRC and LVS and simulates it
extracted. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason. CI prints that list.

## Documents

- doc/datasheet.md: ports, operation and the main curves
- doc/design_review.rst: the findings of the design review and what covers each
- doc/design_notes.md: design failures met, with cause and fix, and run times
