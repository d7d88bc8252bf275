# tiarect datasheet

tiarect turns the 6.78 MHz voltage of a parallel-resonant receive coil into a regulated 1.8 V
supply in one stage. In 1X the bridge rectifies: MN1 and MN2 are switched by the opposite AC node,
and MP1 and MP2 are switched by comparators that compare each AC node with V_O. In 0X the shunt MS
shorts AC1 to AC2 and C_L carries the load. A PWM loop at one sixteenth of the carrier sets the share
of 1X, so V_O is held without a regulator behind the rectifier.

We correct the comparators' delays in voltage mode. Each comparator trips early by an offset that
PMOS devices working as resistors set in its input branches. A sampler holds the level-shifted AC
node and V_O at each switching edge, and a windowed error amplifier moves the control voltage of
that edge (VC_ON or VC_OFF) by a fixed step. A late turn-on leaves AC above V_O at the on-sample and
raises VC_ON, and a late turn-off leaves AC below V_O at the off-sample and raises VC_OFF. VC_OFF
also drives a coarse on-offset device, 50 to 100 times the off device, so the on-loop can recover
from a large turn-on error.

## Ports

| port | kind | description |
|---|---|---|
| AC1, AC2 | power | receive tank terminals |
| VO | power | rectified output, 1.8 V into C_L = 1 uF and R_L = 50 to 500 ohm |
| VO_DRV | power | supply of the PMOS gate drivers, joined to VO outside the macro |
| VO_CTL | power | supply of every control block, joined to VO outside the macro |
| VSS | ground | |
| DVDD | supply | 1.2 V logic supply of the host (1.08 to 1.32 V) |
| RST_N | input | host reset of the mode controller, DVDD level |
| VREF | input | 1.2 V reference from the host's bandgap |
| TEST | input | production test mode, DVDD level |
| READ_OUT | output | readout of the control voltages, into 10 pF and 1 Mohm |

## Operation

At power-up the PMOS gates are tied to V_O and the bridge rectifies passively through the PMOS
body diodes. The start-up detector raises STU when V_O passes 1.14 to 1.29 V (benches/startup.sp,
schematic, slow 1.285 V, typical 1.209 V, fast 1.135 V), and holds it until V_O falls below about
0.8 V. STU enables the gate drivers, the comparators and the 0X latch, and, synchronised, releases the
mode controller's reset together with RST_N. While the controller is in reset it holds the ramp
reset, so the bridge rectifies until its count starts.

The mode controller counts CLK1, the sign of AC1 minus AC2. Every sixteenth cycle it resets the ramp,
a 1 uA current into 4.1 pF. The PWM comparator raises P when the ramp passes EA, the output of the
two-stage error amplifier that compares the divided V_O with VREF through a type-II network. The
zvs_driver latch then sets GS at the next instant when AC1 and AC2 are both low (below about 0.67 V)
and clears it on the first CLK1 edge after P falls, which is a zero crossing of the current in MS.
GS also disables both comparators, and the error-amplifier windows stay shut for about 1.3 cycles
after a release.

### Test mode

When TEST rises, the controller forces 1X for 100 carrier cycles so that the delay loops settle,
then raises FREEZE, which holds the samplers and shuts the windows, and hands 1X back to the PWM
loop. It then steps the readout mux through VC_ON1, VC_OFF1, VC_ON2 and VC_OFF2, 16 carrier cycles
(2.36 us) each, and holds the last until TEST falls. A tester reads READ_OUT 2 us after each step,
with 50 ohm on V_O.

| SEL1 SEL0 | channel |
|---|---|
| 00 | VC_ON1 |
| 01 | VC_OFF1 |
| 10 | VC_ON2 |
| 11 | VC_OFF2 |

## Results

Whole-circuit figures are from `.ci/run` on a clean clone of commit fa71419, schematic, at the
typical corner (tt, 37 C, 4.0 V drive) unless a corner is named. README.md holds the full table
against the specification.

| figure | 50 ohm | 500 ohm |
|---|---|---|
| V_O, min to max over cycles 104 to 135 | 1.769 to 1.797 V | 1.799 to 1.808 V |
| PCE over two PWM periods | 92.6 % | 77.2 % (69.2 % at fast) |
| VCR | 74.7 % | 74.7 % |
| control current (VO_CTL and DVDD) | 211 uA | 184 uA |
| PMOS gate drive current | 590 uA | 69 uA |
| GS rising edges per PWM period | 1 | 1 |
| residual on-delay, cycles 100 to 115 | +2.22 to +2.36 ns | |
| residual off-delay, cycles 100 to 115 | -2.29 to +0.86 ns | |

Block figures come from each block's own bench, run with `signoff sim` on the schematic.

| block | figure | tt | slow | fast |
|---|---|---|---|---|
| power_stage | R_on of MN, MP, MS at V_GS = 1.75 V | | 0.266, 0.563, 0.104 ohm | |
| gate_driver | GP fall and rise into MP | 1.11, 1.19 ns | 1.10, 1.17 ns | 1.13, 1.20 ns |
| clock_comparator | delay on a +-9 mV sine in 0X, worst | 22.6 ns | 22.1 ns | 23.5 ns |
| startup | V_O at which STU rises | 1.208 V | 1.285 V | 1.136 V |
| bias | start-up after a 10 us ramp | 6.5 us | 7.1 us | 5.9 us |
| pwm_ea | phase margin in its network | 75.5 deg | 75.0 deg | 76.4 deg |
| readout_buffer | phase margin with mux, 10 pF and 1 Mohm | 70.5 deg | 73.2 deg | 67.4 deg |
| readout_mux | kick on a 1 pF control capacitor | 2.96 mV | 2.84 mV | 3.26 mV |

## Bench link

The benches drive the receiver as the specification describes. A sinusoidal source of amplitude
vs (3.6 V slow, 4.0 V typical, 4.4 V fast) with 1 ohm of source resistance drives a series-tuned
5 uH transmit coil. It couples with k = 0.2 into a parallel-tuned 2 uH receive coil, and both coils
have Q = 30. C_L is 1 uF. V_O starts at 1.8 V through a precharge switch that opens after 1 ns,
and every hold and control-voltage capacitor starts empty. The type-II network starts at the EA
that gives the duty of the load at that drive, from a table in each deck, because the loop's
crossover near 20 kHz cannot find it within a run of 20 us. RST_N is held low for two carrier
cycles, and VREF is 1.2 V through 1 kohm.

## Main curves

![V_O at 50 and 500 ohm](img/regulation.png)

V_O over the rectifier run at 50 and 500 ohm (typical corner, schematic, the run named above).
The grey band is the specification's window.

![switching at 50 ohm](img/switching_50ohm.png)

Two carrier cycles at 50 ohm from cycle 110. The short spikes of AC1 and AC2 above V_O at each
turn-on are the residual on-delay, in which the body diode conducts.

![control voltages at 50 ohm](img/control_voltages_50ohm.png)

The four control voltages from empty capacitors at 50 ohm. The plots are made by
`python3 -m measure.plots RUN_50 RUN_500 doc/img` (or `make plots` after `make sim`).
