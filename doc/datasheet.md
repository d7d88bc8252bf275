# tiarect datasheet

tiarect turns the 6.78 MHz voltage of a parallel-resonant receive coil into a regulated 1.8 V
supply in one stage, for the power receiver of a wirelessly powered implant. It is built in IHP
SG13G2 with thick-oxide (sg13_hv) transistors, MIM capacitors and poly resistors, and needs no
linear regulator behind it.

In 1X the bridge rectifies. MN1 and MN2 are switched by the opposite AC node, and MP1 and MP2 are
switched by comparators that compare each AC node with V_O. In 0X the shunt MS shorts AC1 to AC2
and C_L carries the load. A PWM loop at one sixteenth of the carrier sets the share of 1X, so V_O is
held without a regulator. At light load a 1X burst lasts at least three whole carrier cycles, and whole
PWM periods are skipped when the load needs less.

The comparators' delays are corrected in voltage mode. Each comparator trips early by an offset that
PMOS devices working as resistors set in its input branches. After a turn-off it is armed again only
once AC has fallen below about 0.75 V, so each PMOS turns on once a half cycle, even when the gate's
kick or the body diode lifts AC above V_O. A sampler holds the level-shifted AC node and V_O at each
switching edge, and a windowed error amplifier moves the control voltage of that edge (VC_ON or
VC_OFF) by a small step. A late turn-on leaves AC above V_O at the on-sample and raises VC_ON, and a
late turn-off leaves AC below V_O at the off-sample and raises VC_OFF. VC_OFF also drives a coarse
on-offset device, so the on-loop can recover from a large turn-on error. A production test mode
reads the four control voltages out through a buffer, so a tester can tell a mismatched sampler from
a weak power device.

## Pins

| pin | kind | description |
|---|---|---|
| AC1, AC2 | power | receive tank terminals |
| VO | power | rectified output, 1.8 V into C_L = 1 uF and R_L = 50 to 500 ohm |
| VO_DRV | power | supply of the PMOS gate drivers, joined to VO outside the macro |
| VO_CTL | power | supply of every control block, joined to VO outside the macro |
| VSS | ground | |
| DVDD | supply | logic supply of the host, 1.2 V nominal |
| RST_N | input | host reset of the mode controller, DVDD level, low while DVDD rises |
| VREF | input | 1.2 V reference from the host's bandgap |
| TEST | input | production test mode, DVDD level |
| READ_OUT | output | readout of the control voltages, into 10 pF and 1 Mohm |

VO_DRV and VO_CTL are separate pins only so that a testbench can measure the gate-drive and control
currents.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| carrier frequency | | 6.78 | | MHz |
| transmit drive on the bench link (k = 0.2) | 3.6 | 4.0 | 4.4 | V |
| load resistance R_L | 50 | | 500 | ohm |
| load capacitance C_L | | 1 | | uF |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 1.2 | | V |
| junction temperature | 0 | 37 | 70 | C |
| readout load | | 10 pF and 1 Mohm | | |

The three corners of every run are typical (tt, 37 C, 4.0 V drive, V_O 1.8 V), slow (ss MOS,
worst-case passives, 0 C, 3.6 V drive, 1.746 V) and fast (ff MOS, best-case passives, 70 C, 4.4 V
drive, 1.854 V).

## Characteristics

Every figure comes from run D, `make test` with the circuit of commit e752b48 on eight slots (in
the working tree, not a clean clone), with every block simulated from its schematic unless the
column says extracted, and model figures from the averaged model with its parameters from block
runs at the same corner. The extracted column holds the half side's own benches and the whole
circuit at 50 ohm with both half sides drawn and extracted, which runs for the turn-on row only;
its fast run stopped with 'timestep too small' at cycle 94.6, and the figures up to there are
marked. Blank cells were not run.

| figure | condition | slow | typical | fast | extracted | unit |
|---|---|---|---|---|---|---|
| V_O, ripple included | 50 ohm, last 32 cycles | 1.790 to 1.824 | 1.795 to 1.822 | 1.758 to 1.797 | 1.797 to 1.831 (slow), 1.799 to 1.823 (typical), 1.756 to 1.794 (fast, to cycle 94.6) | V |
| V_O, ripple included | 500 ohm, last 32 cycles | 1.802 to 1.819 | 1.794 to 1.810 | 1.800 to 1.817 | | V |
| mean V_O | 50 ohm, last two PWM periods | 1.814 | 1.810 | 1.779 | 1.821 (slow), 1.811 (typical) | V |
| mean V_O | 500 ohm, burst to burst | 1.822 | 1.814 | 1.811 | | V |
| PCE | 50 ohm | 94.3 | 93.9 | 92.8 | 94.0 (slow), 93.8 (typical) | % |
| PCE | 200 ohm | 90.7 | 90.3 | 88.1 | | % |
| PCE | 500 ohm, burst to burst | 83.5 | 80.3 | 79.4 | | % |
| VCR | 50 ohm | 92.7 | 91.0 | 90.9 | 85.9 (slow), 83.3 (typical) | % |
| residual on-delay | 50 ohm, cycles 100 to 116 | +0.42 to +0.64 | +0.17 to +0.57 | +0.15 to +0.62 | +1.07 to +1.52 (slow), +0.78 to +1.22 (typical) | ns |
| residual off-delay | 50 ohm, cycles 100 to 116 | -1.89 to +0.97 | -2.48 to +1.13 | -1.49 to +1.20 | -5.92 to +1.69 (slow), -6.30 to +0.71 (typical) | ns |
| PMOS turn-ons in a half cycle | 50 ohm, 1X, from cycle 30, most of either side | 1 | 1 | 1 | 1 (slow), 1 (typical), 1 (fast, to cycle 94.6) | |
| PMOS turn-ons in a half cycle | re-arm bench, VC_OFF held at 1.1 and 1.3 V | 1 | 1 | 1 | 1 at every corner | |
| control current | 50 ohm, VO_CTL and DVDD | 179 | 218 | 254 | 193 (slow), 233 (typical) | uA |
| control current | 500 ohm | 96 | 115 | 148 | | uA |
| PMOS gate-drive current | 50 ohm | 548 | 534 | 482 | 530 (slow), 541 (typical), 468 (fast, to cycle 94.6) | uA |
| path offset, 20 samples | halfside_dc | -9.03 to +9.19 | -9.54 to +9.31 | -10.71 to +9.70 | -13.16 to +3.30 (slow), -13.62 to +3.37 (typical), -14.62 to +4.00 (fast) | mV |
| readout error, 2 us after a step | 10 pF and 1 Mohm | -2.22 to +1.95 | -1.87 to +2.62 | -7.44 to +3.20 | | mV |
| highest V_O in forced 1X | test mode, 50 ohm | 1.861 | 1.939 | 2.018 | | V |
| pwm_ea phase margin in its network | | 81.1 | 78.7 | 75.7 | | deg |
| PWM loop phase margin | model, lower of 50 and 500 ohm | 58.4 | 58.1 | 65.9 | | deg |
| V_O dip and recovery, 500 to 50 ohm | model | 109, 100 | 131, 78 | 150, 73 | | mV, us |
| V_O dip and recovery, k 0.2 to 0.1 | model, 100 ohm | 28, 50 | 33, 56 | 38, 45 | | mV, us |
| model PCE less transistor PCE | 200 ohm | +1.09 | +2.28 | +1.40 | | pp |
| readout buffer phase margin | mux, 10 pF, 1 Mohm | 73.2 | 70.5 | 67.4 | | deg |
| STU threshold | V_O rising | 1.285 | 1.208 | 1.136 | | V |
| bias start-up | after a 10 us ramp of V_O | 7.1 | 6.5 | 5.9 | | us |
| mode controller | worst setup and hold slack at 10 MHz, 5 % derate | +0.92 hold | | +0.10 hold | | ns |

The specification's rows that these figures miss (the off-delay at tt, the offset, the readout at
fast) and the turn-on count of the drawn half sides at fast, whose run stopped, are listed with
their causes in the project's open items.

## Operation

### Start-up

At power-up the PMOS gates are tied to V_O and the bridge rectifies passively through the PMOS
body diodes. The start-up detector raises STU when V_O passes 1.14 to 1.29 V, and holds it until
V_O falls below about 0.8 V. STU enables the gate drivers, the comparators and the 0X latch, and,
synchronised, releases the mode controller's reset together with RST_N. While the controller is
in reset it holds the ramp reset, so the bridge rectifies until its count starts. A second
detector (VO_LOW) blocks 0X until V_O passes about 1.6 V, so a host whose reference is not yet up
cannot hold the bridge in 0X.

### Regulation

The mode controller counts CLK1, the sign of AC1 minus AC2. Every sixteenth cycle it resets the
ramp, a 1 uA current into 4.1 pF above an 80 mV pedestal. The PWM comparator raises P when the ramp
passes EA, the output of the two-stage error amplifier that compares the divided V_O with VREF
through a type-II network. The zvs_driver latch then sets GS at the next instant when AC1 and AC2
are both low and clears it on the first CLK1 edge after P falls, which is a zero crossing of the
current in MS. GS disables both comparators and puts the half sides to sleep. The controller wakes
them two cycles before each ramp reset, and the error-amplifier windows stay shut for the first
edges after 0X.

### Test mode

When TEST rises, the controller forces 1X for exactly 100 carrier cycles so that the delay loops
settle, then raises FREEZE, which holds the samplers and shuts the windows, and hands 1X back to
the PWM loop. It then steps the readout mux through the four control voltages, 16 carrier cycles
(2.36 us) each, and holds the last until TEST falls. A tester reads READ_OUT 2 us after each step,
with 50 ohm on V_O. TEST is synchronised to CLK1 by two flops, so each step starts two or three
carrier cycles after the edge that causes it. The buffer and the mux are on from the start of the
forced phase, so READ_OUT follows VC_ON1 while its loop still runs, and the charge that the mux
takes from VC_ON1 on connecting is replaced before FREEZE.

| step | cycles after TEST is seen | SEL1 SEL0 | READ_OUT |
|---|---|---|---|
| force 1X | 0 to 99 | 00 | VC_ON1, still regulated |
| read 1 | 100 to 115 | 00 | VC_ON1 |
| read 2 | 116 to 131 | 01 | VC_OFF1 |
| read 3 | 132 to 147 | 10 | VC_ON2 |
| read 4 | from 148 until TEST falls | 11 | VC_OFF2 |

A falling TEST at any step returns the controller to normal operation and turns the buffer off.

## Bench link

The testbenches drive the receiver as the specification describes. A sinusoidal source of
amplitude vs (3.6 V slow, 4.0 V typical, 4.4 V fast) with 1 ohm of source resistance drives a
series-tuned 5 uH transmit coil. It couples with k = 0.2 into a parallel-tuned 2 uH receive coil,
and both coils have Q = 30. C_L is 1 uF. V_O starts at 1.8 V through a precharge switch that opens
after 1 ns, and every hold and control-voltage capacitor starts empty. The type-II network starts
at the EA of the duty that a nominal 50 mA of 1X current gives for the load, the same formula at
every corner, and the loop closes the rest. RST_N is held low for two carrier cycles, and VREF is
1.2 V through 1 kohm. The start-up run instead starts every node at 0 V and makes DVDD, VREF and
RST_N from V_O as a host would.

## Main curves

The curves are drawn by `make plots` from the typical-corner runs of run D, schematic, and the
drawn half side by `layout/snapshot.py` after `make layout`.

![mean V_O and PCE against R_L](img/load_sweep.png)

Mean V_O and PCE of the averaged model against R_L, each over its own measuring window, with the
whole-circuit runs at 50, 200 and 500 ohm as points.

![V_O at 50 and 500 ohm](img/regulation.png)

V_O over the rectifier runs at 50 and 500 ohm. The grey band is the specification's window. At
500 ohm each three-cycle burst lifts V_O by about 30 mV, and the loop then skips several periods.

![delay loops from empty](img/delay_settling_50ohm.png)

The four control voltages from empty capacitors at 50 ohm, and the residual delay of every edge,
cycle by cycle. Both loops settle inside 2 ns within about 50 cycles.

![switching at 50 ohm](img/switching_50ohm.png)

Two carrier cycles at 50 ohm from cycle 110.

![load step and k drop on the model](img/model_steps.png)

V_O of the model through a load step from 500 to 50 ohm and through a drop of k from 0.2 to 0.1
at 100 ohm.

![readout sequence](img/readout.png)

The test mode's readout. TEST rises at cycle 4, and READ_OUT follows VC_ON1 through the 100
forced cycles. FREEZE then rises, and each grey line is a read, 2 us after a mux step.

![drawn half side](img/halfside_layout.png)

The drawn half side (319.0 by 355.2 um, 112,260 um2 by signoff's area figure), with the hold capacitors in common-centroid squares and the
input pairs interdigitated.

The start-up from V_O = 0 is built as `make startup-zero`, but its one run so far was stopped by
its 180-minute bound before it wrote its waveforms, so its curve is missing.
