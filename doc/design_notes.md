# Design notes

Each design failure met while building tiarect is kept here with its cause and fix, and so is each
attempt at a limit that is still missed. Figures name the run that made them. "Block bench" means
the block's own deck under benches/, run with `signoff sim` on the schematic at the corner given.

## Power path

- zvs_driver cleared GS when P fell instead of on a CLK1 edge. The gate and source pins of the
  pass gate that holds CLK1 were swapped. With the pins in order, GS clears 2.2 ns after the CLK1
  edge (benches/zvs_driver.sp, tt).
- In the first zvs_driver bench the P edges fell inside the both-low window, so GS was set by P
  rather than by the AC pair. The P edges were moved to the AC peaks.
- The start-up detector in weak inversion tripped anywhere from 1.01 to 1.34 V, because its
  threshold falls from 0 C to 70 C. Running it at 0.3 uA in strong inversion, near its
  zero-temperature-coefficient point, gives 1.14 to 1.28 V (benches/startup.sp at tt, slow, fast
  and two crossings).
- Hysteresis by switching the divider let STU go near 1.1 V. A weak NMOS gated by STU now holds
  the detector, and STU falls at 0.71 to 0.85 V.
- gate_driver with a NAND2 and four inverters took 1.6 and 2.1 ns at slow, most of the
  comparator's 4 ns budget. One inverter into a NOR2 predriver for each output device gives 1.0
  and 1.5 ns (benches/gate_driver_edge.sp, slow).
- A minimum-size second-stage pair in clock_comparator gave a sigma of about 1.8 mV over ten
  seeds. A 6 um2 pair gives about 1.1 mV, so 3 sigma plus half the hysteresis is about 3.5 mV.
  Ten seeds is a thin estimate, and it was run outside the sign-off configuration.

- In the first whole-circuit runs the rectifier entered 0X and never left it. In 0X the tank is
  shorted, AC1 and AC2 float together at 0.1 to 0.4 V, and the clock comparator's common-gate pair,
  biased at a fixed diode voltage above VSS, lost its current there. CLK1 stuck high, the mode
  controller stopped counting, and no ramp reset came again. The common gates now sit one diode
  drop above the lower of AC1 and AC2, and CLK1 toggles on every edge of a +-9 mV sine at common
  modes from -0.3 to 0.6 V and in 1X at tt, slow and fast (benches/clock_comparator.sp). Hanging the
  bias diode on a resistive midpoint of AC1 and AC2 first left the pair overdriven for three cycles
  after 1X, and coupling capacitors on the gate pumped it down in 1X. Both were dropped.
- The first edge after a step from 1X into 0X is still lost at tt and slow, because the gate node
  takes about 80 ns to charge, so the controller's count can slip by one cycle at each 0X entry.

## Control and readout

- The bias start-up device stayed on, and the reference ran at 1.8 uA, because the sense device
  was too weak against the pull-up. The sense device was widened (W/L 10) and the pull-up made
  80 um long, so the start-up node now rests at 20 mV.
- With the core pair at W/L 5 the bias current spread by 30 % over corners, because the pair was
  not in weak inversion. At W/L 20 the pair gives a clean 60 mV across the resistor.
- With RAMP_RST lost, the ramp's follower clamp crept up as the log of time. A 60 nA hold-down
  sink pins it (benches/ramp.sp, 20 and 39 us read the same).
- pwm_comparator took 61 ns, because its first-stage node swung rail to rail. Smaller loads and a
  3 uA tail bring it to 21 ns (benches/pwm_comparator.sp, tt).
- The first EA clamp, a diode into a resistor, conducted at EA = 0.3 V and cut the gain of the
  second stage. The clamp now works against a stiff follower node.
- readout_buffer had 2.7 to 4.3 mV of DC error from Vds mismatch in its NMOS mirror and an NMOS pair
  in triode at 1.2 V. Resizing brought it to 1.35 mV at tt and 1.96 mV at slow
  (benches/buffer_dc.sp).
- The mux kicked the 1 pF control capacitor by 13 mV, and the readout missed 5 mV. The buffer
  input held 10.7 fF that did not follow its input (8.2 fC in a 10 um PMOS input whose well sat at
  VO_CTL) and the mux output 2.3 fF. Small input devices with their wells tied to their sources and
  0.3 um switches bring the buffer input to 1.1 to 1.6 fF and the kick to 2.8 to 3.3 mV
  (benches/readout_mux.sp at tt, slow and fast).
- Tying the wells to the sources put the buffer's NMOS input into triode at 1.2 V in (5.25 mV at
  fast) and the PMOS input at 0.1 V (14.5 mV), because the input drains sat on the output-stage gate.
  The pairs now work into diode loads and only mirrors drive that node.
- At slow the buffer was 73 mV off 1.5 us after a rising step, because its 18 uA pull-up could not
  carry 10 pF and the Miller capacitor and the stage's gate fell near VSS. A 26 uA pull-up, a
  1.44 pF Miller capacitor and less degeneration fix it. The smaller capacitor left 62.8 degrees at
  fast, and a 10 kohm nulling resistor restores 67.4 degrees.
- The mux had 76 transistors, a NAND3 and two long delay inverters for each channel. Shared NOR
  decode stacks with bridge devices bring it to 37, with break before make kept.

## Half side

- With its bulk on VO_CTL, the PMOS drop of the level shifter had a gain of 1.43 and 1.6 to 2.4 ns
  of off-lag. Its bulk is now tied to its own source.
- S_OFF came out as GP through inverter-chain parity. It is taken from the inverted GP.
- The 0.2 ns window set pulse could not flip the NOR latch. Long-L inverters stretch it to 1 ns.
- Every rppd length was half of what it should be (squares counted as l/(2w)), so each RC delay
  was doubled and the windows lasted 82 ns. Lengths are now R / 256 ohm times w.
- The on-sampler resumed tracking when GP rose and dumped its hold charge on the shared shifter
  outputs during the off-sample, so the sampled sign was wrong. CLK_ON is gated by CLK_OFF.
- Cutting off the amplifier cascodes outside the window collapsed the folding node and cost about
  20 ns of dead time in each window. The output currents are now steered to the rails.
- With AC low the comparator's common-gate node fell to ground and drew about 50 uA. An NMOS
  clamp from VO_CTL holds it, and the comparator draws 25 uA.

- edge_logic had 118 transistors and drew 30 uA, because 2.1 pF of RC capacitors were switched
  every cycle. It was rewritten by hand with 100 fF timers into 270 kohm rppd, the S_ON timer shared
  with the off-window, and no latches: 38 transistors and 8.9 uA at tt (a dev deck of edge_logic
  loaded by the samplers, error amplifiers and comparator switches).
- CLK_ON began to rise while the off-switch still conducted, so charge from the on-hold
  capacitors reached the shifted AC node during the off-sample. A weak pull-up on CLK_ON lets
  tracking resume about 3 ns after GP.
- The GP-kick dummy on AC_OFF lowered the held AC by about 13 mV, which pushes the off-loop towards
  an earlier turn-off, the wrong way. It was replaced by a 3.8 fF cap_cmim from WIN_OFF onto AC_OFF
  that lifts the held AC by about 16 mV after the hold.
- The error amplifier's 6u/4u folding sinks turned their threshold mismatch one for one into input
  offset (about 4.5 mV sigma per path). Sinks of 12u/12u with matching reference and bias devices,
  and a 4u/12u top mirror, give about 2 mV (samples with every other block's mismatch switched off).
  Lengths of 24 um pushed the sinks out of saturation and cost 15 to 40 mV of systematic offset.
- After each on-hold the error amplifier's input flips by about 230 mV. With its cascode bias diode
  at 0.77 V the folding sinks fell into triode and the output slewed for more than the 40 ns window,
  so an edge moved VC by about 10 mV instead of about 80 mV. The bias diode was made 40 um long,
  which lifts that bias to about 1.2 V.

## Integration

- The first whole-circuit run started with V_O at 9 mV. Its operating point failed, ngspice fell
  back to a transient operating point, and that ignores .ic. The bench now holds C_L at 1.8 V
  through a switch that opens after 1 ns, and the operating point converges by gmin stepping.
- The next run sat in 0X for 34 carrier cycles. At the operating point the controller's bridge
  outputs read low, so the ramp rested at its clamp, P was high and the zvs latch set. It can clear
  only on a CLK1 edge, and with the tank shorted at rest there was none. The controller now holds
  RAMP_RST high while it is in reset, so the bridge rectifies until the count starts, and the bench
  starts the zvs latch and the ramp empty.
- The type-II network started at its table value, but EA fell to 3 mV within 50 ns, because the
  operating point left the amplifier's second stage at 0.09 V. The bench now also starts that node
  one follower drop above the EA it sets.
- At 500 ohm the first timepoint failed with 'timestep too small', at tt and slow. The bench set both
  EA and the second-stage node of pwm_ea, and at the light-load EA of 0.06 V the two disagree with
  the follower between them. The bench now sets only the network's charge and the second-stage
  node, and EA follows.
- With the type-II network started at one value for every corner, V_O at 50 ohm and the fast
  corner sagged to 1.72 V, because the steeper ramp at fast needs a higher EA for the same duty and
  the loop moves EA by only about 0.13 V in a run. The start table is now by load and by drive,
  read off those runs (0.48, 0.37 and 0.52 V at 50 ohm; 0.04, 0.035 and 0.11 V at 500 ohm, for slow,
  typical and fast).
- In the testmode run the readout of VC_OFF1 came out 27 mV low at tt. VC_OFF1 fell by 37 mV between
  FREEZE and its mux step while it was held, and VC_OFF nodes ripple by 20 to 40 mV at each AC edge,
  because the comparator's off-offset devices (10u x 0.4u PMOS gated by VC_OFF) couple AC onto the
  1 pF control capacitor. The readout row stays open until the control voltage is isolated from
  those gates.
- The mux step after FREEZE came 18 cycles later instead of 16, because the clock comparator loses
  the first CLK1 edge after each entry into 0X and the controller's count slips.
- d_cosim maps the first node of a bridge list to the most significant bit of a vector port, so the
  wrapper declares its vectors as [0:3] and [0:5] and each index is the list position.

## Attempts at the residual delay rows

The delay rows are judged on the whole circuit at 50 ohm. The half side was worked in its own
closed-loop bench first (benches/halfside_tran.sp: one half bridge with the real power stage and
gate driver, a sinusoidal tank current, 70 cycles at tt, schematic), and these are its figures.

| attempt | change | delay_on_ns | delay_off_ns | loop settling |
|---|---|---|---|---|
| 1 | first cut, off-sample 2.5 ns after GP, dummy on AC_OFF | +1.12 | -3.63 | on 55 edges |
| 2 | edge logic rewritten (38 devices), off-sample at 2.0 ns, 3.8 fF kick on AC_OFF in place of the dummy | +1.45 | +3.80 | off still rising at 70 cycles |
| 3 | long cascode bias diode in the error amplifier (the committed half side) | +2.28 | +2.46 | on stuck at 0.23 V, off 55 edges |
| 4 | error amplifier with a 1 uA tail, pair wells on VO_CTL, make-before-break window gating, a matched clamp on both shifter outputs, kick removed | +0.69 | +4.03 | on 32 edges, off still rising |

Attempt 3 showed why the on-loop did not move. Between edges the on-sampler tracks the shifted AC
node down to 0 V, so the amplifier's input tail (which also carries the pair's well) must slew
about 0.5 V and is still moving through the 40 ns window, its top mirror is off when the window
opens, and an NMOS switch cannot pass the 1.19 V cascode bias. Attempt 4 fixed those, and the
on-loop settles at +0.69 ns. It also found that break-before-make switching of the output cascodes
dumped charge into C_C at every window (+3.65 mV at zero error), which drove both control voltages
to the rail, and that a clamp on both shifter outputs keeps the sampler from following AC to 0 V.
Its off-loop gains only 5 to 10 mV an edge and was still 4 ns late and rising after 70 cycles, and
an earlier run showed the comparator chattering during conduction once VC_OFF passed about 1.2 V,
with no guard against it yet. Attempt 4 is therefore kept aside and the whole circuit runs the
half side of attempt 3. The next step is more off-loop gain (a larger off-amplifier tail or a later
sample) with an upper limit on VC_OFF, and the off-edge lag that the clamp added (0.31 to 1.01 ns
in benches/tracking.sp) must be understood first.

## Run time of the whole circuit

The whole circuit holds about 560 sg13_hv transistors, 45 rppd and 35 cap_cmim, with the mode
controller in Icarus through d_cosim. XSPICE forces trtol to 1 when a deck has any A device, which
more than doubled the steps, so the whole-circuit decks set xtrtol to 7. A maximum step of 0.5 ns
is needed, because 1 ns and 2 ns steps ended in 'timestep too small' at the first GP edges, and
KLU failed the operating point. The whole-circuit decks use reltol = 2e-3 against 1e-4 in the
block benches. In an 8-cycle run at tt this cut the timepoints of a 1X cycle from 680 to 490,
with V_O and the control voltages within 3 mV of the tighter run.

The first timed run (8 cycles at tt and 50 ohm, reltol 1e-3, with the first-cut edge logic and
mux, about 790 transistors) took 232 s for 6730 timepoints, or 34 ms a timepoint, of which 25 ms was
device evaluation. Slimming the edge logic from 118 to 38 transistors and the mux from 76 to 37
brought the circuit to its present size.

In `.ci/run` (commit fa71419, all nine whole-circuit runs at once on eight cores) the rectifier at
tt took 35 minutes at 50 ohm (56008 timepoints, 412 a carrier cycle) and 21 minutes at 500 ohm;
fast took 34 and 20 minutes; testmode took 43 minutes at tt and fast. At the slow corner the
rectifier at 500 ohm took 59 minutes and the run at 50 ohm and testmode did not finish within
60 minutes, so the rectifier bench keeps a 60-minute bound and testmode a 50-minute one, and the rows that need those runs stay
open. The cause of the slow corner's run time is not found yet. That CI run took 62 minutes in all,
against the 30 minutes aimed at. A later clean-clone run of the same decks ran about 40 % slower
(the fast rectifier at 500 ohm took 27.5 minutes against 20), which would have put the typical run
at 50 ohm near 49 minutes, so the rectifier's bound was kept at 60 minutes.
