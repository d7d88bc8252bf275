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

RESULTS_TABLE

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
