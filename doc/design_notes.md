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
with no guard against it yet. Attempt 4 was kept aside and the first whole circuit ran the half side of attempt 3. The second
cut below takes up attempt 4's fixes. The next step is more off-loop gain (a larger off-amplifier tail or a later
sample) with an upper limit on VC_OFF, and the off-edge lag that the clamp added (0.31 to 1.01 ns
in benches/tracking.sp) must be understood first.

## Half side, second cut

The second cut answers the review of the first whole circuit (rows D2, D3, D5, M3 and P1). Its
figures come from `signoff sim` on the schematic with the half side's block benches at the corner
named, and 20 fixed-seed samples where it says MC.

| block | change |
|---|---|
| vc_follower (new) | complementary-input unity-gain follower, one per control voltage, 0.5 pF decoupling, about 3 uA; it drives the comparator's offset gates, so their channel charge no longer reaches C_C |
| comparator | offset gates on the followers; AWAKE switches the two 6 uA branches; off device 18u/1u, coarse 1.1u/2u, fine 2u/0.8u, bound 0.5u/5u |
| error_amp | transmission-gate cascode switches; AWAKE switches the tail and folding sinks; 2 uA tail under 3 uA sinks; pair wells on VO_CTL; bias lines fed with 1 uA |
| level_shift | one gate line from a single diode per side, sinks 2u/8u, AWAKE switches at the sink drains |
| halfside | 2u/8u bias split with a sixth output for the followers, AWAKE pin, the 3.8 fF kick on AC_OFF removed |
| edge_logic | off-sample delay resistor 24 kohm, hold about 3 ns after GP |

| bench, figure | tt | slow | fast |
|---|---|---|---|
| halfside_tran delay_on_ns / delay_off_ns, 70 cycles from empty | +0.51 / +1.96 | +0.45 / -1.84 | +0.82 / +1.43 |
| halfside_tran edges to 90 % (on, off) | 14, 49 | 10, 24 | 31, 43 |
| follower_dc range within 20 mV (V) | 0.075 to 1.6 | 0.045 to 1.6 | 0.10 to 1.6 |
| halfside_wake current error 250 ns after AWAKE | -1.3 % | -1.7 % | -1.7 % |
| halfside_wake kick on VC_ON / VC_OFF (mV) | 0.56 / 0.60 | 0.34 / 0.35 | 0.42 / 0.43 |
| halfside_wake asleep / awake (uA) | 15 / 72 | 16 / 72 | 18 / 78 |
| error_amp_gain gain, systematic offset, step per window at 100 mV | 81 dB, 0.01 mV, 43 mV | 82 dB, 0.04 mV, 40 mV | 81 dB, 0.00 mV, 46 mV |
| comparator_offset coarse ratio at VC_OFF 0.4 / 0.7 V | 66 / 73 | 90 / 54 | 56 / 91 |
| tracking shifted level (V), lag on / off (ns), current (uA) | 0.53, 0.62 / 0.88, 34 | 0.32, 0.73 / 0.94, 34 | 0.74, 0.62 / 0.90, 35 |

Failures met on the way, with cause and fix:

- Every half-side bench fell back to a transient operating point, which ignores .ic, because the
  hold and control capacitors float at DC while their switches are open. A 100 Gohm shunt on
  every node (`.option rshunt=1e11`, under 0.01 mV a cycle on C_C) lets them converge; 1 Tohm was
  not enough.
- With real GP edges the 3.8 fF kick on AC_OFF read as 16 mV of systematic offset. It was removed
  and the off-sample moved later instead.
- The window switches draw the cascode gates' charge from the bias lines at every edge, about
  0.3 uA on average against a 0.5 uA feed. VBNC sagged to 0.93 V, the folding sinks fell into
  triode and the gain per edge dropped to a fifth (-29 and +31 mV in halfside_dc). Each line is
  now fed with 1 uA and the cascode gates are halved.
- From empty capacitors VC_ON stuck near 0.2 V, below the range of the NMOS output cascode. VBNC
  near 1.35 V puts the folding nodes near 0.45 V, so an empty C_C is pulled up.
- With the tail equal to the sinks, the top mirror carried nothing while the on-sampler tracked
  AC down to 0 V, and its gate slewed through the whole window. A 2 uA tail under 3 uA sinks keeps
  a third of the mirror current at full imbalance.
- With the pair wells on the tail, the tail slewed about 0.4 V after each on-hold. The wells are
  on VO_CTL again.
- Switching the followers off in sleep kicked VC_ON and VC_OFF by about 16 mV at wake-up, so the
  followers stay biased in sleep.

### Attempts at the offset row (halfside_dc, within 8 mV over 20 samples)

| attempt | change | result |
|---|---|---|
| 1 | halfside_dc on the halfside cell, transmission gates, VBNC diode 8 um long | nominal tt -29.0 and +31.2 mV (VBNC sagged, sinks in triode) |
| 2 | bias lines fed with 1 uA, 2u/2u cascodes, 2 uA tail, 4u/3u top mirror, wells on VO_CTL | nominal tt +2.45 and -2.44 mV |
| 3 | the same, MC 20 | sigma 5.0 and 5.2 mV at tt (7 of 40 outside), 4.5 and 4.6 at slow (5 outside), 5.6 and 5.8 at fast (8 outside) |

The on and off offsets of a sample correlate (0.62 at tt), so about 3.9 mV of sigma is the
shifter pair, common to both paths, and about 3.1 mV each path's own sampler and amplifier. The
budget of 1.8 mV needs shifter devices of several hundred um2, whose capacitance the 0.5 ns lag
budget cannot carry in this topology. A different shifter is the next step, so the row stays
open with these figures.

### Attempts at the residual delays on halfside_tran

| attempt | change | tt on / off (ns) | other corners |
|---|---|---|---|
| 5 | followers, transmission gates, VBNC diode 8 um | +2.22 / +2.42 (VC_ON stuck at 0.17 V) | |
| 6 | VBNC 1.35 V, 1 uA bias feeds, wells on the tail | +2.23 / +1.86 (top mirror off in the window) | |
| 7 | 2 uA tail, 4u/3u top mirror, wells on VO_CTL | +0.51 / +1.87 (VC_OFF at its floor) | |
| 8 | off-sample resistor 25, 35, 52 kohm | +0.51 / +1.45, +0.50 / +0.79, +0.49 / -2.21 | slow at 35 kohm +0.44 / -2.34 |
| 9 | off device 18u/1u, coarse 1.1u/2u, off-sample 24 kohm (committed) | +0.51 / +1.96 | slow +0.45 / -1.84, fast +0.82 / +1.43 |

The on-loop settles within 1 ns at every corner. The off-loop is within 2 ns but not 1 ns, and at
tt it has only 0.04 ns to spare. In the closed loop the shifted AC reads 10 to 18 mV high against
the shifted VO through conduction, so the sample delay rather than the path offset sets where
turn-off settles, and the off-delay moves steeply with it (+1.45 to -2.21 ns from 25 to 52 kohm).
The cause of that dynamic shifter error is the next thing to find.

## Control and power path, second cut

Figures from `signoff sim signoff/tiarect.toml rectifier --corner C --at rload=R` on the schematic
with the first half side, before the second cut was merged (runs R1 to R5).

- The type-II network starts from benches/start.inc: D0 = 1.8 V / (R_L x 50 mA), the design's
  nominal 1X current at typical drive, mapped through the nominal ramp (1 uA into 4.1 pF for 15
  cycles above an 80 mV pedestal). It is the same at every corner. In R1 (tt, 50 ohm) EA moved
  from 0.472 to 0.440 V over the run.
- pwm_ea has a 1 Mohm over 2 Mohm divider and a smaller network (8.5 pF and 0.34 pF) for a loop
  crossover near 40 kHz by hand. ea_loop gives 95.5, 96.7 and 94.0 degrees at tt, slow and fast.
- The ramp resets onto a stiff pedestal (66 to 87 mV over corners) and its clamp was raised to
  0.60 to 0.78 V. EA's floor is its follower's sink, within a few mV of 0 V, so it lies over 60 mV
  below the pedestal.
- The controller raises MIN_BURST for the four cycles after each RAMP_RST cycle, and zvs_driver
  refuses to set GS while it is high. A skipped period is one in which EA stays below the pedestal,
  so P stays high through RAMP_RST and the latch never clears. With MIN_BURST over three cycles a
  burst started at the CLK1 edge inside the RAMP_RST cycle and lasted only 2.92 cycles, so it was
  widened to four. In a 40-cycle tt run at 500 ohm V_O then reached 1.845 V after two bursts
  back to back from the start.
- AWAKE = NAND(GS, not WAKE) in zvs_driver. WAKE is high for counts 14 and 15, the RAMP_RST cycle
  and the controller's reset, so the half sides wake two cycles before each ramp reset and sleep
  when GS sets.
- The start-up block gained a second tap (0.67 of V_O) and a twin detector. VO_LOW blocks the set
  of the zvs latch below 1.56 V at tt, 1.65 V at slow and 1.48 V at fast, with no reference. The
  start-up block draws 2.3 to 3.1 uA with it.
- The power devices carry the estimate of their wiring in their widths (MN 8900 um, MP 16100 um,
  MS 22700 um), so R_on plus wiring is unchanged and no milliohm resistor sits in the netlist.

PCE at 500 ohm and the fast corner rose from 69.2 % to 74.7 % over three burst intervals (R5,
computed outside the bench with the measurement's integral). The largest loss there is the tank
current in MS through 0X (0.89 mW), then 1X conduction (0.75 mW), then control (0.37 mW). The
minimum burst with skipping and the narrower power devices both contribute, and the runs do not
separate them.

Open in this part: the first CLK1 edge after a step into 0X is still lost (clock_first_edge), the
recorded start-up from V_O = 0 was not built, and no bench prints EA's clamps yet.

## Operating points

| cause | fix |
|---|---|
| Off transistors leave stack nodes with no DC path, and gmin stepping failed | `.option rshunt=1e12` in the whole-circuit decks |
| The tank floats at DC, its common mode set by microamps into the 1 Mohm bleeders | a nodeset of 0.38 V on the tank nodes |
| The pedestal follower carried no current between resets, so its output floated | a 60 nA standing sink |
| The first VO_LOW detector sat at its own threshold at V_O = 1.8 V | tap ratio 0.67 |
| EA at 500 ohm started within a few mV of a ramp started on its pedestal, and the PWM comparator sat in its linear range | the ramp capacitor starts empty |
| The error amplifiers' cascode bias lines have a second solution near a rail | nodesets of 1.35 V and 0.55 V on VBNC and VBPC |

With these the first half side's whole circuit converged by dynamic gmin stepping at tt and fast,
and fell back to the transient operating point at slow.

When the second-cut half side was merged, the operating point failed at tt too, and the transient
fallback itself stopped with 'timestep too small' at tt and slow. Two things in the shared start
state caused it. Every sampler hold capacitor was put at 0 V with .ic, but with GP high the
on-switches are closed and the on-samplers track, so the .ic conductance pulled both shifter
outputs of a side towards ground (VO_LS at 0.21 V against 0.53 V). The logic around AWAKE also
had no guess, and Newton wandered into states with GS high and the half sides asleep. The on-hold
capacitors are therefore no longer forced (they follow their shifters at t = 0, which is the
circuit's own state with the switch closed), the off-hold and control capacitors still start
empty, and nodesets give the state that the reset sets (GS low, AWAKE and EN high, WAKE low, the
comparator outputs low, GP high). We found it by bisection on op-only copies of the generated
deck, which must use a short transient, because a plain op ignores .ic. With this the operating
point converges by dynamic gmin stepping at tt and fast. At slow it still falls back to the
transient operating point, which now converges, and tying AWAKE low does not change that, so the
cause at slow lies outside the half sides (review row D6 stays open as whole_circuit_op).

## Run time of the whole circuit, first cut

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

## Run time of the whole circuit, second cut

A whole-circuit run spends 80 to 85 % of its CPU time in device evaluation, about 7 ms for each
Newton iteration of the roughly 600 PSP devices, so its cost is its Newton iterations, about 1800
a carrier cycle at 50 ohm and tt, and neither the solver nor the print step. KLU removed the slow
corner's fill-in, and the milliohm wiring is gone from the power stage. The figures below are
single-thread runs of copies of signoff's run.sp at tt and 50 ohm with the one change named.

| run | change | cycles | CPU s | points a cycle | rejected | iterations a point | result |
|---|---|---|---|---|---|---|---|
| m_tmax05 | TMAX 0.5 ns, KLU, rshunt | 4 | 65.5 | 412 | 15 % | 3.7 | ran |
| f_base6 | TMAX 1 ns, KLU, rshunt | 6 | 111.7 | 310 | 24 % | 4.8 | ran |
| b_tmax1 | TMAX 1 ns, KLU, no rshunt | 12 | 254 | 298 | 27 % | 9.8 | 'timestep too small' at 1.680 us, xdut.gp1 |
| g_tmax2 | TMAX 2 ns | 6 | 35 | | | | 'timestep too small' at 203.7 ns, xdut.gp1 |
| h_tmax3 | TMAX 3 ns | 6 | 55 | | | | 'timestep too small' at 355 ns |
| a_itl4 | TMAX 2 ns, itl4 = 40 | 12 | 77 | | | | 'timestep too small' at 203.7 ns |
| j_trap | TMAX 2 ns, trapezoidal | 4 | 56 | | | | 'timestep too small' at 579 ns |
| k_rel1m | TMAX 2 ns, reltol 1e-3 | 4 | 64 | | | | 'timestep too small' at 430 ns |
| l_noklu | TMAX 2 ns, sparse solver | 4 | 20 | | | | 'timestep too small' at 88.6 ns |
| o_ihp2n | TMAX 2 ns, reltol 5e-3, vntol 5e-5 | 4 | 48 | | | | 'timestep too small' at 432 ns, tx3 |
| r_noxs4_2n | TMAX 2 ns, controller replaced by fixed sources | 4 | 66.5 | 234 | 29 % | 5.4 | ran |
| s_noxs4_3n | TMAX 3 ns, no XSPICE | 4 | 51 | | | | 'timestep too small' at 428 ns, tx3 |

A larger TMAX cuts the points a cycle but raises the rejected share and the iterations a point
about as much, and above 0.5 ns the runs stop with 'timestep too small' at a bridge edge (the
first at 203.7 ns is the turn-off of MP1 with 3 mA flowing back into the tank). A 0.5 ns run went
through the same edge with 0.2 ns steps, while the 2 ns run failed there at every step down to
2.5e-21 s. We read this as the retry after a failed Newton iteration not starting from the last
accepted point for the OSDI devices, which have no voltage limiting. That is inferred from the
runs, not read in the ngspice source. The decks keep TMAX at 0.4 ns, given apart from the print
step, because the fast run at 500 ohm stopped at 0.5 ns.

Full runs with the first half side (signoff sim, schematic; the machine was shared with other
runs, so the CPU time is the figure to trust):

| run | corner, load | CPU min | points a cycle | rejected |
|---|---|---|---|---|
| R1 | tt, 50 ohm | 37.3 | 416 | 16.6 % |
| R2 | tt, 500 ohm | 18.5 | 315 | 4.5 % |
| R4 | slow, 50 ohm | 54.5 | 506 | 21.8 % |
| R5 | fast, 500 ohm, TMAX 0.4 ns | 24.4 | 388 | 3.7 % |

The 15 CPU-minute budget is missed by a factor of 2.5 to 3.6. What could close it is a device
evaluation that costs less or a simulator whose Newton retry lets TMAX grow to 2 ns, and neither
is in reach in this project, so the budget stays open (whole_circuit_runtime in signoff/pending).

With the second-cut half side the clean-clone CI run of commit ac453a6 (eight simulations at once
on eight cores, so these are loaded wall times of single-thread runs) gave:

| run | analysis time | accepted points a cycle | rejected | ended |
|---|---|---|---|---|
| rectifier, tt, 50 ohm | 48.9 min | 478 | 15.0 % | 136 cycles |
| rectifier, fast, 50 ohm | 45.2 min | 463 | 12.9 % | 136 cycles |
| rectifier, tt, 500 ohm | 26.1 min | 385 | 3.3 % | 136 cycles |
| rectifier, fast, 500 ohm | 23.5 min | 390 | 3.8 % | 'timestep too small' at 17.61 us (cycle 119) |
| rectifier and testmode, slow | about 1.5 min | | | the operating point and its transient fallback fail |

signoff starts the runs in the order of the specification's rows, so testmode waits until the
offset row's 60 mismatch samples have been dispatched (about 16 minutes into the run). Its
runs are bounded at 60 minutes so that CI ends inside its 120 minutes, and the 500 ohm runs were
cut back from 200 to 136 cycles for the same reason, which leaves them without a measuring window
(light_load_runs in signoff/pending). The whole CI run took 5116 s on eight cores.

## Drawn half side

layout/halfside.py draws the half side as one cell from the kit's PCells, and `make layout`
writes build/layout/halfside.gds in about 6 s. Devices sit in hand-ordered rows in two columns,
each sub-block with its capacitors and resistors beside its rows, and a routing channel under
every row. Source and drain strips drop on Metal2 into the channel below, gates rise on Metal4,
each net runs along a Metal3 track, and a net in several channels is joined by a Metal4 trunk in
the free column nearest its pins. The track of each net is chosen by the script, which shares a
track between nets whose spans do not overlap.

| group | arrangement |
|---|---|
| hold capacitors (four of 11.5 um) | 2 x 2 common-centroid square, each sampler's pair on one diagonal |
| error amplifier input pairs | halves of 8 um, ABBA between two shorted dummies |
| comparator pairs | halves of 2 um in one array, ABBA ABBA with three shorted dummies |
| follower pairs | halves, ABBA between shorted dummies |
| level shifters | side by side device by device, the follower sinks in halves, A V V A |

`signoff run signoff/halfside.toml --only lock,drc,lvs,pex,faults -j 1` on the layout of the
committed half side gave zero DRC errors, an LVS match, 115708 um2 (332 x 352 um) and 2695 fF of
wiring, about half of it on VSS (mostly the MIM bottom plates). The planted LVS fault
(comparator_mirror_gate) was caught.

The extracted half side misses the offset row even without mismatch, and the 20-sample run of
signoff/halfside.toml in the clean-clone CI run of commit ac453a6 gave -30.2 to +32.9 mV. One nominal run a corner
(`signoff sim signoff/halfside.toml halfside_dc --corner C --samples 0`) gave +21.1 and -16.8 mV at
tt, +20.2 and -16.7 mV at slow and +21.6 and -17.4 mV at fast, against +2.1 and -2.4 mV on the
schematic. With every wiring capacitor removed the extracted netlist gives the schematic's
offsets, so the devices are right and the wire loads cause the shift. At each window edge the
error amplifier hands its output current between a gated cascode and its dump copy, and the
load on the switched nodes leaves charge on C_C, 10 to 15 mV of droop a cycle at zero input
against 1 to 3 mV on the schematic. The largest single load is about 40 fF on WINB, the output of
the minimum window inverter, which drives six switch gates. Keeping the four cascode gate nodes
short brought an earlier netlist from +15 and +21 mV to about 7.5 mV at tt, but the smaller
cascodes of the final amplifier are far more sensitive. The fix belongs in the circuit. The
loads on the window nets, not on the gate nodes, turned out to cause it, and the window gating was
rebuilt (see Error amplifier under its wire loads).

DRC failures met while drawing, each with its fix: NW.e1 and NBL.a at n taps (every well now
encloses its tap by 1.3 um), TM1.a on a small MIM (a TopMetal1 strap wider than the plate), the
LVS length of bent rppd (stripes shortened by 2 w + ps a bend), M4.c1 at trunk ends, TM1.b between
a strap and the capacitor row above (2.6 um kept above the last track), M3.d on one-pin tracks
(at least 0.6 um long), and LU.a and LU.b (taps on both sides of every run).

## Crossings

`make crossings` ran every block bench once at four crossings of the specification's ranges
(benches/crossings.toml): slow MOS, 0 C, 1.854 V and 4.4 V; fast MOS, 70 C, 1.746 V and 3.6 V;
slow MOS against fast passives; fast MOS against slow passives. All on the schematic of the
committed blocks, one run each. Nothing stopped working. What moved outside a budget or close to
a limit:

| block, figure | worst crossing | value | budget or limit |
|---|---|---|---|
| startup, vo_low_off_v | slow MOS, fast passives | 1.736 V | under 1.746 V, the bottom of the V_O window, by 10 mV |
| startup, istartup_ua | slow MOS, fast passives | 5.6 uA | 3 uA |
| startup, vstu_on_v | slow MOS, fast passives / fast MOS, slow passives | 1.347 / 1.068 V | 1.0 to 1.4 V (met) |
| ramp, ramp_linearity_pct | slow MOS, fast passives | 14.3 % | the ramp bends in the last cycles of a period |
| tracking, shifted level | slow MOS, fast passives / fast MOS, slow passives | 0.32 / 0.74 V | 0.5 to 0.7 V |
| buffer_dc, buffer_on_ua | fast and hot at low supply | 45.8 uA | 40 uA |
| halfside_dc, nominal offset | fast and hot at low supply | -3.1 and +2.4 mV | 8 mV (met) |

The first two are new and are listed in signoff/pending (crossing_vo_low, startup_current); the
others were already listed.

## Mode controller bench and flow

benches/logic_tb.sv runs the mode controller around the averaged model and works out every
expected output from its own record of when it changed RST_N, STU and TEST, counted in carrier
cycles, so it does not mirror the RTL's counters. benches/logic_reset_tb.sv starts every input,
the clock included, unknown, resets first from RST_N and then from STU alone, and counts unknown
output bits at 304 sample points. Neither found a fault in the RTL. Seven slips tried by hand on
copies were all caught (failures 38 to 989), and the planted one (99 forced cycles) gives 53.

The logic bench has no corner, so the model runs there on nominal block figures typed from the
circuit files and the block budgets (tests/cases/model_nominal.txt), not on a corner's block runs.
On those figures the model shows what a lost RAMP_RST does. One lost pulse keeps V_O within
1.758 to 1.824 V. If every reset is lost, the ramp sits at its clamp and asks for 0X, and V_O
sags to 1.605 V for about ten periods until EA reaches its top clamp and the loop regulates by
bang-bang action. When the resets return, EA starts from the top and V_O overshoots to 2.017 V for
about 30 periods. The bench judges only the settled parts and prints the swings. These figures
come from the model, not from transistors.

flow/run.sh takes the controller through the stock OpenROAD flow for ihp-sg13g2 (slang front
end, slow and fast Liberty, two threads) and times CLK1 at 10 MHz with a 5 % derate. A run of
`signoff sim signoff/tiarect.toml flow --corner tt` gave 0 routing violations, setup slack 78.4
and 79.1 ns and hold slack 0.99 and 0.11 ns at slow and fast, 101 cells and 123 s of wall time.
The same testbenches on the routed netlist, run by hand in Icarus without timing, gave 0 failures
and 0 unknowns.

## Averaged model

model/tiarect_model.sv steps the rectifier every half carrier cycle, because the shunt latch can
only set or clear at a zero crossing of the tank. A 1X half cycle delivers half the charge of one
bridge cycle at the present V_O and k, less the gate-drive charge, and a 0X half cycle delivers
nothing and costs half the shunt's energy per cycle. Charge and input energy are tabled against
V_O at k = 0.1 and 0.2 from benches/model_charge.sp and interpolated in both, so the link's law
is measured, not assumed (at tt and 1.8 V one cycle gives 7.32 nC at k = 0.2 and 5.46 nC at 0.1,
73 % and not 50 %, because the reflected load changes with k). The ramp, the PWM comparator's
delay, the type-II amplifier (fitted as gain, zero and pole over 1 to 200 kHz from its AC
response in its network) and the control current awake and asleep come from the other
parameter benches at the same corner.

The phase margin is read from a 10 mV sine added to the sensed V_O at eleven frequencies from 5 to
160 kHz, 32 injection periods each after 3000 settling cycles. At 500 ohm the loop skips periods
and acts more like a burst controller, and a first reading with an octave grid moved between 41
and 61 degrees with the injection amplitude. With the half-octave grid and 32 periods it stays
within 53.6 to 55.6 degrees for 6 to 15 mV at tt, and the amplitude was fixed before any corner
was run.

| corner | PM 50 ohm (fc) | PM 500 ohm (fc) | load step dip, recovery | k drop dip, recovery |
|---|---|---|---|---|
| tt | 67.1 deg (33.2 kHz) | 71.3 deg (59.8 kHz) | 136 mV, 80 us | 33 mV, 54 us |
| slow | 63.6 deg (38.7 kHz) | 47.8 deg (58.8 kHz) | 129 mV, 99 us | 30 mV, 52 us |
| fast | 71.3 deg (31.5 kHz) | 61.2 deg (56.9 kHz) | 158 mV, 74 us | 39 mV, 45 us |

These are model figures from `signoff sim signoff/tiarect.toml model --corner C` on schematic
blocks, about 6 CPU-minutes a corner. The slow ramp rises at 0.174 V/us against 0.240 at tt, so
the PWM gain there is 38 % higher and the 500 ohm margin misses its row.

model_check runs benches/rectifier.sp at 200 ohm for 72 cycles (window cycles 35 to 68, two
whole periods without a skip) and the model over its own last two burst intervals of a
3000-cycle run. At tt the model gives 92.63 % and the transistors 90.31 %, +2.32 pp, with 16.8
CPU-minutes for the transistor run. The model is high because a transistor burst gives about
8.0 nC a cycle against the table's 7.32 (the tank current built up in 0X adds to the first 1X
cycles), the transistors take 1.90 to 1.97 nJ per nC against 1.87 on the bench, and a 0X cycle
takes 0.13 to 0.15 nJ against 0.089. A burst bench could close part of this. Nothing in the
model blocks 0X below the VO_LOW threshold, and the tank transient at a burst start is not
modelled.

The first planted circuit fault tried, one segment of R2 ending on the wrong node (R2 1 Mohm for
2.5), was seen by the parameter bench (gain 1.05, zero 16.8 kHz) but left the margin at 63 degrees,
so it was dropped. The fault kept draws C2 at C1's size, which pulls the network pole to 13.6 kHz
and the margin to 30.7 degrees at tt.

## Operating point at the slow corner

The slow operating point failed because of KLU, not because of the circuit or its start state.
With `set ngdebug` the slow deck shows dynamic gmin stepping stalling at 2.355 uS, then true gmin
stepping failing at its first steps near 10 mS with "KLU Matrix is SINGULAR" on refactoring,
where a matrix with 10 mS on every node cannot be singular. At tt KLU got through with two such
warnings on the way. Bisection on op-only copies of the deck (42 variants) did not point at one
block: removing the half-side comparators or the edge logic let the reduced core converge, while
other cuts through the same paths did not. More logic nodesets, no .ic at all, rshunt 1e10, gmin
1e-10, itl1, pivrel, gminsteps and a sparse operating point handed to a KLU transient all failed.
Every deck tried (50 and 500 ohm, and the reduced core) converged by dynamic gmin stepping with
the default sparse solver in 10 to 20 s, and its operating point matches the KLU fallback's within
25 mV on every analog node.

The whole-circuit decks therefore use the sparse solver. Its fill-in at slow is no longer six-fold
(7204 fill-ins on 32321 entries). Against KLU it costs about a quarter more analysis time (12
cycles at tt and 50 ohm, 361 s against 285 s for 6034 and 6029 accepted points), with cycle means
of V_O equal within 0.01 mV and the control voltages within 0.01 mV through cycle 8. The latch in
zvs_driver that holds CLK1 at the fall of P has two DC states while P is low. The sparse solution
has it low and the KLU fallback high, and neither forced state rescued KLU. It is harmless,
because the shunt latch starts cleared and the first rise of P makes the latch transparent.

The first full slow run (`signoff sim signoff/tiarect.toml rectifier --corner slow --at rload=50`,
schematic, 136 cycles) took 58 minutes of analysis on a shared machine for 491 accepted points a
cycle and 16.1 % rejected. It gave V_O 1.787 to 1.820 V (mean 1.810 V, drift 2.7 mV), PCE 94.2 %,
on-delay +0.27 to +0.55 ns, off-delay -1.88 to +0.94 ns, 177 uA of control current, one GS set a
period and 20 to 22 window openings. The off-delay meets its 2 ns row but not the 1 ns stretch row.

KLU is often the faster choice for transient benches, but for this circuit it is not the safe one.

## Light load

At 500 ohm each burst of at least three whole 1X cycles lifts V_O by about 30 mV, and the load then
takes 3.6 mA from C_L, so V_O needs five to six periods to come back, and the type-II integrator
winds down and up on the way. The 136-cycle runs therefore hold only two burst starts and no
burst-to-burst window. A 300-cycle run at tt (`signoff sim signoff/tiarect.toml rectifier --corner
tt --at rload=500 --at cycles=300`, KLU, reltol 2e-3, schematic, 53 CPU-minutes) gave a window from
cycle 147.5 to 259 (two intervals of about 56 cycles) with V_O 1.803 to 1.820 V, mean 1.805 V and
a drift of 4.3 mV, PCE 81.6 %, VCR 74.1 %, 115 uA of control current, 54 uA of gate drive, one GS
set a period and 5 to 7 openings of each window. Three such runs would hold three CI slots for
about an hour, and the test mode runs, which signoff starts after the offset samples, would then
end too late for CI's 120 minutes, so CI keeps 136 cycles and lists the 500 ohm cells.

## Run-time settings, third cut

With the sparse solver the runs cost about a quarter more than with KLU, so the relative tolerance
of the whole-circuit decks was loosened from 2e-3 to 5e-3. Six-cycle runs at tt and 50 ohm from
the same start (copies of signoff's run.sp run by hand without signoff's `num_threads=1`, so
ngspice used two threads and the CPU times add both, on a machine running four other
simulations, so the times compare only with each other):

| run | solver, reltol | CPU s | accepted points | rejected | iterations |
|---|---|---|---|---|---|
| a_base | KLU, 2e-3 | 213 | 2988 | 550 | 13076 |
| s_base | sparse, 2e-3 | 236 | 2988 | 550 | 13128 |
| s_rel5 | sparse, 5e-3 | 186 | 2430 | 168 | 9642 |
| s_rel10 | sparse, 1e-2 | 182 | 2313 | 81 | 9124 |
| b_abstol | KLU, 2e-3, abstol 1e-9, vntol 1e-5 | 207 | 2983 | 548 | 12324 |

At cycle 5.9 V_O is the same in every run to 0.1 mV. Against s_base the control voltages of
s_rel5 differ by at most 2.3 mV and its 24 delays of cycles 3 to 6 by at most 0.07 ns, while
s_rel10 differs by 4.4 mV and 0.13 ns for little more gain, so 5e-3 was taken. Over a whole run this
did not hold for the off-delay once its loop had settled near zero current, as the section on
that delay below shows. A looser abstol
saves nothing, because the iterations are spent on the switching edges, not on the sleeping nodes.

## PWM loop margin at slow

The model's margin at 500 ohm and slow (47.8 degrees) was set by the compensator's pole, which the
fit of pwm_ea in its network put at 91 kHz at slow, 113 kHz at tt and 141 kHz at fast, well below
the 190 kHz of R2 and C2 alone, because the amplifier's own roll-off adds to it. At 500 ohm the
crossover lies near 60 kHz at every corner. Scans on the model alone (slow parameters, one
parameter changed) showed that the 500 ohm margin hardly follows the compensator gain, because
the loop skips periods there, while it follows the pole closely (47.8, 51.6, 56.0 and 63.3 degrees
for a pole at 91, 120, 150 and 200 kHz). At tt a lower gain even lowered the margin (71.1 to 53.6
degrees at G = 2.0), so R2 was left alone.

| C2 | Miller C | fitted pole at slow | pm_ea slow / tt / fast | pwm_pm_deg slow / tt / fast |
|---|---|---|---|---|
| 15 um (0.34 pF) | 36 um (1.95 pF) | 91 kHz | 96.7 / 95.5 / 94.0 | 47.8 / 67.1 / 61.2 |
| 7 um | 36 um | 167 kHz | 67.2 / 64.6 / 61.7 | 56.1 at slow |
| 8 um | 36 um | 155 kHz | 70.8 / 68.3 / 65.5 | 55.4 / 58.9 / 62.3 |
| 10 um (0.15 pF) | 26 um (1.0 pF) | 199.5 kHz | 81.1 / 78.7 / 75.7 | 60.1 / 61.9 / 65.7 |

The last line is kept (`signoff sim signoff/tiarect.toml model --corner C` for the model figures,
ea_loop for pm_ea, schematic). A smaller C2 alone costs the amplifier's own margin, because C2 is
the lead in its feedback, and the smaller Miller capacitor wins it back. Note that the fitted pole
now sits at the top edge of the 1 to 200 kHz fit band at every corner, so the model's compensator
is bounded by the fit range rather than by a pole inside it (fit error 6 to 11 %). The ripple that
reaches EA near the PWM rate is about twice what it was (EA/V_O at 450 kHz 1.34 at slow and 2.09 at
fast), but EA's slope in 0X at 50 ohm stays under 0.09 V/us against the slow ramp's 0.17 V/us, so a
second crossing of the ramp in one period is not expected. gs_chatter in the whole-circuit runs
is the row that would show it.

## Off-delay near zero current

In run A of the README (`.ci/run` on commit 9ba69d9, sparse solver, reltol 5e-3, the new pwm_ea)
the off-delay at tt and 50 ohm read -2.13 to +1.28 ns, against +0.62 to +1.15 ns in the clean-clone
run of ac453a6 (KLU, reltol 2e-3, the old pwm_ea). Cycle by cycle it jumps between about +0.6 and
-1.5 ns while VC_OFF moves by 1 mV, and the -2.13 ns edge is side 2's first turn-off after a burst
start (cycle 109). The waveform around a turn-off shows why. The current through MP2 falls to
about 2 mA 1 ns before GP2 rises and AC2 lies only 1 mV above V_O there, so the off-loop has put
the turn-off within a nanosecond of the current's zero. GP2's rising edge then kicks AC2 up by
about 12 mV through the gate-drain capacitance, and AC2 crosses V_O for good 1.5 ns later. If AC2
dips below V_O just before the kick, the edge reads about +0.6 ns, otherwise about -1.5 ns. The
physical turn-off error is under a nanosecond either way, but the measured figure is bimodal, and
a looser tolerance or a small change of the ripple on V_O can move it from one mode to the other.
The figure is kept as the specification defines it, so the row stays listed.

## Run times of the whole circuit, third cut

The clean-clone `.ci/run` of commit 9ba69d9 (sparse solver, reltol 5e-3, eight simulations at once
on eight cores, so these are loaded single-thread times):

| run | analysis time | accepted points a cycle | rejected |
|---|---|---|---|
| rectifier, tt, 50 ohm | 42.6 min | 399 | 6.5 % |
| rectifier, slow, 50 ohm | 41.7 min | 399 | 7.1 % |
| rectifier, fast, 50 ohm | 37.9 min | 393 | 5.5 % |
| rectifier, tt, 500 ohm | 26.7 min | 374 | 1.1 % |
| rectifier, slow, 500 ohm | 26.0 min | 374 | 1.2 % |
| rectifier, fast, 500 ohm | 26.0 min | 374 | 1.0 % |
| testmode, tt | 51.1 min | 400 | 6.6 % |
| testmode, slow | 51.0 min | 401 | 7.1 % |
| testmode, fast | 46.8 min | 399 | 5.7 % |
| model_check transistor run, 72 cycles at 200 ohm, tt / slow / fast | 15.2 / 15.9 / 15.4 min | 380 | 2.6 to 3.0 % |

The slow corner now costs no more than typical. Every run stays above the 15-minute budget, and
the points a cycle sit close to the floor of 368 that the 0.4 ns maximum step sets.

A reference run of the same deck at reltol 2e-3 (sparse solver, the new pwm_ea, 117 cycles at tt
and 50 ohm, a copy of signoff's run.sp with signoff's own ngspice settings, single thread, 62.7
minutes of analysis for 479 accepted points a cycle and 17.5 % rejected) gave off-delays of -1.88
to +1.40 ns in cycles 100 to 116, with 1 of 23 edges below -1 ns, and on-delays of +0.19 to +0.55 ns.
Run A at reltol 5e-3 has 11 of its 23 off-delay edges below -1 ns and its lowest at -2.13 ns, and
the clean-clone run of ac453a6 (KLU, reltol 2e-3, the old pwm_ea) had none below +0.62 ns. A second
reference run with the old pwm_ea at reltol 5e-3 (sparse solver, 117 cycles, 42.7 minutes) gave
-1.55 to +1.11 ns with 7 of 24 edges below -1 ns. So the looser tolerance moves the off-delay
figure by flipping edges into the early mode, and the new network moves it a little further. The tolerance stays at 5e-3 for now, because at
2e-3 the 136-cycle runs would cost about 1.5 times as much and the testmode runs would pass their
60-minute bound, so CI would not fit its 120 minutes. The delay rows therefore need either a
turn-off that does not graze V_O (the gate kick taken out of the node the off-sampler reads) or a
cheaper whole-circuit run, and the row stays listed.

## CI schedule and run time, fourth cut

A CI run of commit 5f6e511 did not finish within its 120 minutes, against 101 minutes for the
clean-clone run A of 9ba69d9 here. The schedule of run A explains most of its length. signoff
starts runs in the order of the specification's rows, so the six rectifier runs take six of the
eight slots first, the 60 offset samples of halfside_dc then hold the other two for 26 minutes, and
only then do the three testmode runs start. The last testmode run ended 78 minutes in. The faults
took another 11.5 minutes, because the pm_pwm fault runs the model bench at three corners on two
slots, and the halfside configuration 11 minutes. With nine long runs and eight slots, the third
testmode run always waits for the first rectifier run to end, so the critical path is the
shortest rectifier run plus a testmode run of about 47 minutes.

The changes below shorten that path without touching a measuring window that a row reads.

| change | what it costs or saves |
|---|---|
| rectifier at 50 ohm runs 118 cycles, not 136 | The delay window (cycles 100 to 116) is unchanged. Run A's three 50 ohm runs measured on their first 118 cycles give the same delays, ripple extremes within 4 mV, PCE within 0.11 points and V_O drift within 14 mV of the 136-cycle window (the window is now cycles 84 to 116). |
| rectifier at 500 ohm stops two cycles after its third burst start | The deck pauses on GS edges (`stop when`, `resume`) and counts burst starts, so its window is the same three-burst window as before. In a fast-corner run (`signoff sim signoff/tiarect.toml rectifier --corner fast --at rload=500`, schematic) it ended at cycle 85 after 13.9 minutes, with the window of run A (cycles 3.6 to 83.0) and PCE 79.44 % (run A 79.4 %). |
| halfside_dc in one transient | The input steps at cycle boundaries of one four-cycle transient instead of four transients of two cycles, 27 to 40 s a sample instead of 53 to 90 s. See the next section. |
| model_charge and model_control at reltol 1e-3 | Charges and energies of model_charge at tt lie within 0.05 % of the 1e-4 run, in 116 s instead of 235 s, and the model bench took 4.2 minutes beside five other runs, against 6 in run A. |
| testmode bound 80 minutes, not 60 | A loaded machine no longer cuts the 51-minute run. |

Two things were tried and dropped. KLU still fails the whole circuit's operating point at slow and
fast, for every load and for testmode. It fails with no nodesets at all and with nodesets at the
sparse solution, and none of pivrel, pivtol, gminsteps, noopiter, nodedamping, gshunt, gminfactor
or itl1 and itl2 made it converge at both corners (source stepping stalls at 50 % of the supplies
by itself). Where KLU reaches an operating point (tt at every load), six-cycle runs agree with the
sparse solver within 1.4 mV and 0.11 ns and the transient costs 13 to 16 % less. A maximum step
of 1 ns in model_charge saved only 17 % and moved the charges by 0.7 %.

The model's PWM margin at 500 ohm proved sensitive to small changes of its parameters. With the
block benches at reltol 1e-3 every parameter moved by less than 0.05 %, yet pwm_pm_deg went from
61.9 to 74.3 degrees at tt, 60.1 to 58.9 at slow and 65.7 to 59.0 at fast (`signoff sim
signoff/tiarect.toml model --corner C`). At 500 ohm the loop skips periods, and the injected 10 mV
beats with the burst pattern, so the figure resolves only to several degrees. The 50 ohm margin
moved by under 0.6 degrees.

Run B (`.ci/run` on a clean clone of commit a45b4e2, schematic) gave signoff seven slots, because
`make startup-zero` held the eighth core. It took 93 minutes: 79 for the tiarect specification
table, 6.5 for its faults and 7 for the halfside configuration. The testmode runs started 23.5
minutes in, held back by the offset samples in the one free slot. On eight slots the samples
would finish in about 13 minutes and the testmode runs would start with the fast 500 ohm run's end
at about 16 minutes, which puts CI near 85 minutes (an estimate from run B's run times, not a run).
Each run's analysis time in run B:

| run | analysis time | cycles | accepted points a cycle | rejected |
|---|---|---|---|---|
| rectifier, tt, 50 ohm | 38.5 min | 118 | 399 | 6.2 % |
| rectifier, slow, 50 ohm | 37.8 min | 118 | 399 | 6.6 % |
| rectifier, fast, 50 ohm | 34.6 min | 118 | 394 | 5.3 % |
| rectifier, tt, 500 ohm | 23.0 min | 119 | 374 | 1.1 % |
| rectifier, slow, 500 ohm | 22.9 min | 118 | 374 | 1.2 % |
| rectifier, fast, 500 ohm | 16.0 min | 85 | 374 | 1.1 % |
| testmode, tt | 54.4 min | 170 | 400 | 6.2 % |
| testmode, slow | 55.9 min | 170 | 401 | 6.6 % |
| testmode, fast | 52.4 min | 170 | 399 | 5.4 % |
| model_check transistor run, tt / slow / fast | 17.1 / 16.9 / 17.5 min | 72 | | |
| halfside_dc sample, schematic / extracted | 29 / 43 s | 4 | | |

The testmode runs took 5 to 12 % longer than in run A for the same iterations, and so did the other
whole-circuit runs per cycle, so the machine itself ran slower. All of CI used about 500
CPU-minutes. The whole-circuit runs still cost two to four times the 15-minute budget, and the
testmode run, fixed at 170 cycles by the test sequence, sets the length of CI.

The model's PCE at 200 ohm moved as its PWM margin did. At fast it went from 89.49 to 90.80 %
with the same transistor PCE, so model_pce went from +1.42 to +2.73 points.

`make startup-zero` (slow corner, 50 ohm, from V_O = 0) ran for its full 180-minute bound, on one
thread beside other simulations for most of it, and was stopped before it wrote its waveforms. Its
deck gives no progress on the way, so how far it got is not known.

## Offset bench in one transient

halfside_dc used to run four transients of two carrier cycles, at -6 and +6 mV and once more at
each path's linear estimate, each with its own operating point and settling cycle. It now runs one
four-cycle transient and changes the input where the run is paused. Each path sees the input only
at its own sample (the on-sample as GP falls, 20 ns into a cycle, the off-sample 3 ns after GP
rises), so an input for the on path is applied 10 ns after the off-sample and one for the off path
10 ns after the on-sample, and each amplifier has 65 ns to settle before its window. With 15 ns a
12 mV step moved the result by 0.12 mV. The interpolation is unchanged.

At the block benches' tolerance (reltol 1e-4, trtol 7) the figure depends on how the window edges
are stepped. At constant input the estimate of tt sample 1 moved by up to 0.4 mV from cycle to
cycle, where at trtol 1 or reltol 2e-5 it held within 0.03 mV, so a figure carries up to about
1.2 mV of step error. Both decks at trtol 1 agree within 0.03 mV on seven tt samples and within
0.2 mV on one slow and one fast sample, where the bias still settles slightly after cycle 2. The
bench keeps the default trtol, because trtol 1 costs half as much again, and the offset row misses
by far more than that error.

The extracted half side does not settle in one cycle. At constant input its estimates keep moving
(tt sample 1: on 19.0, 18.0, 18.0, 17.8 and 17.9 mV, off -17.2, -16.3, -15.6, -15.2 and -14.8 mV
in cycles 1 to 5), because the cascode bias VBNC of both error amplifiers sags by 41 to 69 mV
from cycle 2 to cycle 5 against 16 mV on the schematic, and the off amplifier's folding nodes
follow it down. The extra gate capacitance of the drawn cascode switches is the likely load. So
the extracted figures are not settled offsets either way, and the new deck's extracted off figures
lie about 1 mV from the old deck's.

## Readout kick at FREEZE

In run A the readout of VC_ON1 at tt read -5.41 mV. VC_ON1 fell by 7.0 mV within half a cycle of
FREEZE (6.0 mV at slow), because READ_EN came with FREEZE and the mux then connected VC_ON1 to a
discharged MUX_OUT, about 6 fF against its 1 pF. The later steps share charge between channels in
the same ratio (+1.2, -1.4 and +2.9 mV at tt for steps of about 0.4 V). READ_EN now rises with
FORCE_1X, at the start of the forced phase, so the mux takes its charge from VC_ON1 while the
on-loop can still replace it. In `signoff sim signoff/tiarect.toml testmode --corner tt`
(schematic) the four readouts are -3.31, +1.36, -1.36 and +2.82 mV. The -3.31 mV is the kick of
FREEZE itself, 3.1 mV within 0.2 cycles.

## Control-voltage droop after FREEZE at fast

At the fast corner forced 1X lifts V_O to 2.0 V, and the on-loop, out of range there, winds VC_ON
up to about 1.71 V. After FREEZE the PWM loop brings V_O back to 1.77 V by shunting, and VC_ON fell
with it by more than 200 mV in run A, so the readout missed by up to 183 mV. VC_OFF (0.48 V) held.

The leak is XMPCR, the PMOS output cascode of error_amp, whose own well is tied to its source TOPR.
While a half side sleeps (AWAKE low in every shunt stretch) the folding sinks and the top mirror are
off, and XMPCD pulls TOPR down to 0.68 to 0.93 V at fast, against 1.33 to 1.56 V awake. A VC more
than about 0.5 V above TOPR forward-biases XMPCR's drain-to-well junction, and C_C drains through
the well, TOPR and XMPCD. A block bench (error_amp with its follower, mux and buffer as loads,
windows shut, side asleep, V_O 1.77 V, fast, schematic) shows 0.8, 11.7, 42.6 and 141 nA out of VC
at VC = 1.3, 1.5, 1.6 and 1.7 V, about 90 % of it through the well, and under 0.1 nA in every other
terminal on VC. With the side awake XMPCR carries 0.15 nA at 1.7 V. In normal operation the same
path acts in every shunt stretch, but at fast it reaches 1 nA only at VC = 1.30 to 1.40 V, and VC_ON
stays at 1.01 to 1.12 V at 50 ohm, so it costs at most 0.05 mV a stretch.

Tying the wells of XMPCL, XMPCR and XMPCD to VO_CTL removes the leak without a new device. On a
scratch copy the asleep droop from 1.71 V fell from -183, -81 and -21 mV to -9.2, -8.2 and -7.1 mV
(fast, tt, slow), halfside_tran at fast still settles (on-delay 0.869 ns, off-delay 1.269 ns), and
the offset sigma of 40 fast samples moved from 6.05 to 5.95 mV. Two whole-circuit testmode runs at
fast gave readouts of -5.08, +1.35, +6.01 and +2.75 mV with the change, against -66 and -178 mV
without. So the row would still miss at fast by about 1 mV. What remains comes from VC being wound
up near V_O, where it follows V_O by about 4 % through capacitance, mostly into the follower's input,
and where the buffer reads 18 mV high on VC_ON2 60 to 70 mV below V_O. The body effect also costs
the cascodes: TOPR rises by 0.12 to 0.14 V, leaving the top mirror only 24 to 33 mV above
saturation, and the gain falls from 81 to 77 dB. The change is now made, together with a longer XMCP that wins the
mirror's headroom back (see Error amplifier under its wire loads). The cause that has to go is the
windup itself, which belongs with the comparator's on-offset range (comparator_range in
signoff/pending).

## Error amplifier under its wire loads

The drawn half side gave offsets of about +21 mV on the on path and -17 mV on the off path before
mismatch, and the schematic about +2 and -2 mV. The earlier reading of this (the gated cascode
gate nodes) was wrong. Scratch decks at zero input on the extracted netlist of tt, with chosen
wiring capacitors kept, show where the charge comes from. With only the capacitors of WIN_ON,
WIN_OFF and the two WINB nets kept, VC_ON and VC_OFF drifted by -9.9 and -5.3 mV a cycle, against
-9.8 and -6.4 with every capacitor and -0.7 and -0.7 with none. The four gate nodes alone gave
-2.1 and -2.2 mV. WIN_ON carries 87 fF and is driven by a small NOR gate in edge_logic. With such
slow edges, the two switches on one cascode gate node (one gated by WIN, the other by WINB)
conducted together for nanoseconds, shorted the bias line to a rail (VBNC fell by 200 mV) and made
the NMOS and PMOS cascodes change over at different times.

The window gating is rebuilt so that the edge order no longer depends on those wires. WIN drives
only a local buffer of three inverters (WINB, WINT, WIND), and every cascode gate node is a plain
inverter between its bias line and a rail, driven by one buffered stage. Each dump copy switches one
stage after its cascode, so at the window opening every cascode conducts before its dump copy
turns off. A first cut with two stages left both PMOS cascodes off for about 0.75 ns at each
opening, and that cost 2.8 mV a cycle. The last stage's NMOS (XWDN) is sized to centre the two
paths. Each amplifier keeps its device count, because the four halves of the transmission-gate
switches are gone.

The PMOS cascode wells (XMPCL, XMPCR, XMPCD) are now tied to VO_CTL, which removes the leak described under
Control-voltage droop after FREEZE at fast, and XMCP is 8 um long instead of 6, which puts VBPC near 0.39 V at tt and
wins back the top mirror's headroom that the body effect took. Figures at the commit that merged
this (`signoff sim signoff/halfside.toml halfside_dc --corner C --samples 0` extracted, the block
benches on the schematic):

| figure | tt | slow | fast | before |
|---|---|---|---|---|
| halfside_dc extracted, on / off (mV) | -1.82 / -0.85 | -1.55 / -1.05 | -2.09 / -0.39 | +20.7 / -16.0 at tt |
| halfside_dc schematic, on / off (mV) | -1.07 / +1.15 | -0.93 / +0.96 | -1.36 / +1.43 | +2.15 / -2.62 at tt |
| error_amp_gain, gain (dB) | 81.0 | 81.7 | 79.9 | 81.4 at tt |
| error_amp_gain, step per window (mV) | 43.4 | 41.0 | 46.6 | 42.7 at tt |
| error_amp_gain, current (uA) | 9.55 | 9.52 | 9.57 | 9.57 at tt |
| halfside_tran, on / off delay (ns) | +0.51 / +1.53 | +0.43 / -1.89 | +0.76 / +1.09 | +0.45 / -1.80 at slow |
| top mirror margin above saturation (mV) | 103 | 93 | 112 | 24 to 33 with the wells moved and XMCP at 6 um |
| sleeping side's droop from 1.71 V (mV) | -7.6 | -6.7 | -8.7 | -80, -21, -183 |

At constant input the extracted estimates now move by at most 0.07 mV from cycle 3 to cycle 4 at
every corner. VBNC still sags by 28 to 43 mV over cycles 2 to 5, but with VBNC and VBPC held by
ideal sources in a scratch deck the drift did not change, so the offsets no longer depend on it.
The remaining offset of the drawn block comes mostly from the window nets, so a later layout change
near WIN, WINB, WINT or WIND can move it by about a millivolt. The schematic carries no estimated
wire loads for these nets, because LVS compares the drawn block with it device by device.
`signoff run signoff/halfside.toml --only lock,drc,lvs,pex -j 1`: zero DRC errors, LVS match,
111360 um2.

With 20 samples at tt, extracted (`signoff sim signoff/halfside.toml halfside_dc --corner tt
--samples 20 -j 2`), the 40 offsets lie from -7.47 to +7.53 mV, so the row is met at tt with 0.47 mV
to spare (on path mean -1.96 mV and sigma 4.16 mV, off path -1.18 and 3.52 mV). The first cut of
this change gave -12.0 to +9.8 mV. This counts as the fourth attempt at the offset row, and the
sigma of 3.5 to 4.2 mV a path still leaves no margin at the other corners.

## Whole circuit with the extracted half side

A scratch configuration that lists halfside by its layout key (so signoff simulates its extracted
netlist in place of the schematic) ran the rectifier bench at 50 ohm with the earlier layout
(`signoff sim build/dev/ext.toml rectifier --corner C --at rload=50`, seven simulations on the
machine). At tt it ran through: V_O 1.797 to 1.821 V, PCE 93.7 %, on-delay +0.82 to +1.35 ns,
off-delay -3.20 to +1.69 ns (one of 24 outside, side 2's first turn-off after a burst start, and 17
of the others in the early mode near -1.6 ns, as the off path's -17 mV predicts), icontrol 230 uA,
46 minutes of analysis for 1774 Newton iterations a cycle. At fast the run stopped at 15.48 us
(cycle 105) with 'timestep too small' at side 1's off-sample clock. A copy of the same deck with
itl4 = 40 stopped at the same time and node. A copy with a 0.3 ns maximum step was stopped unread
to free its core for CI.

The redrawn half side has not run in a whole-circuit bench yet. Because a stop of this kind makes
every row of that run unmeasured, the configuration keeps the half side's schematic until the
extracted runs have been seen through at every corner (halfside_extracted_in_models in
signoff/pending). The turn-on row now runs it with the extracted half sides (Second turn-on after a
turn-off).

## Why the maximum step stays at 0.4 ns

The second cut read the failures at a 2 ns maximum step as a Newton retry that does not start from
the last accepted point for the OSDI devices. The public ngspice source shows this (dctran.c,
niiter.c and osdiload.c, read for this note; the source of the installed ngspice-45 build was not
read). When Newton fails at a time point, dctran cuts the step by eight and calls NIiter again
without restoring CKTrhsOld, so the retry starts from the last, diverged iterate. The built-in
device models ignore that vector on the first iteration of a step (MODEINITPRED), because they
predict their own terminal voltages from the stored states, and the global predictor (NIpred) is
compiled only with PREDICTOR. The OSDI load hands CKTrhsOld to every PSP device as its previous
solution in every mode. After one failed step every retry of the sg13_hv devices therefore starts
from the same diverged voltages, whatever the step, which is how the 2 ns runs fell through every
step down to 2.5e-21 s at one edge, and probably how the extracted run above stopped. With a 0.4 ns
step Newton rarely fails, and that step sets the run time. This lies in the simulator, not in the
design, so the run-time budget stays open.

## Readout buffer bias

This change and the two in the next sections were made on their block benches and then taken
out of the circuit again, because the whole-circuit runs made with them failed (see Clean-clone
run C). They are kept here as the designs to bring back.

The buffer took all of its current from a copy of IB_BUF. The bias block is a beta multiplier, so
its current follows absolute temperature over the rppd resistance, and the buffer drew 28.6 uA at
slow and 46.3 uA at fast against its 40 uA budget. The change lets IB_BUF only start a local loop (XMPR1,
XMPR2, XRR) that sets 1 uA by a PMOS source-gate voltage across 0.7 Mohm of rppd. That voltage falls
with temperature and at the fast corner as the resistor does, so the current holds within a few
percent. The output pull-up drops from 26 to 20 uA. With less output gm at fast the nulling
resistor rises from about 10 to about 30 kohm, and the NMOS summing mirrors are twice as long, which
brings the systematic error back under 2 mV. buffer_dc.sp now also steps the input from 0.1 to
1.2 V and back and prints the error 1.5 us after each step.

| figure (block benches, schematic) | tt | slow | fast | before, tt / slow / fast |
|---|---|---|---|---|
| buffer_on_ua | 32.6 | 31.7 | 34.3 | 36.4 / 28.6 / 46.3 |
| buffer_error_mv | 1.95 | 1.94 | 1.81 | 1.88 / 1.90 / 1.90 |
| buffer_settle_mv, 1.5 us after a 1.1 V step | 0.94 | 3.94 | 1.53 | 0.63 / 3.33 / 1.55 |
| buffer_loop pm_deg at 0.8 V | 75.0 | 81.1 | 68.2 | 70.5 / 73.2 / 67.4 |
| readout_mux readout_error_mv | 2.71 | 3.36 | 2.15 | 2.52 / 3.35 / 1.66 |

The lowest margin over inputs of 0.1 to 1.2 V is 66.8 deg (fast, 0.5 V). At the crossings the
buffer draws 27.7 to 39.2 uA, the highest with slow MOS and fast passives (2.11 mV of error there).
Attempts on the way: the flat reference with the 26 uA output kept (37.7 to 40.5 uA, 65.0 deg at
fast); the output at 20 uA with the old nulling resistor (60.8 deg at fast); other output device
widths and a longer PMOS mirror (the error moved between corners, or the margin fell to 63.8 deg);
0.8 uA with a 24 uA output (6.9 mV left 1.5 us after the step at slow).

## Start-up current and the VO_LOW trip

With slow MOS and fast passives the start-up block drew 5.6 uA. The 0X detector tripped at
1.736 V, so at 1.746 V its sense node sat at the first inverter's threshold and that inverter drew
crossover current. The lower tap moves from 0.67 to 0.69 of V_O, which lowers the trip by about
45 mV, the first inverter of that detector is 10 um long, and the divider is 30 % longer with the
upper tap ratio kept, so STU trips where it did (to 0.5 mV) and the divider takes 0.8 uA.

| corner (benches/startup.sp, schematic) | istartup_ua before / after | vo_low_off_v before / after |
|---|---|---|
| tt | 2.67 / 2.45 | 1.563 / 1.519 |
| slow | 2.29 / 2.12 | 1.646 / 1.599 |
| fast | 3.07 / 2.80 | 1.482 / 1.445 |
| slow MOS, fast passives | 5.60 / 2.46 | 1.736 / 1.682 |
| fast MOS, slow passives | 2.54 / 2.32 | 1.387 / 1.355 |

VO_LOW has no reference, so its trip spreads by 0.33 V: about 210 mV from the NMOS threshold, 90 mV
from the rppd corner and 31 mV from temperature. It now releases 0X at least 64 mV under the V_O
window everywhere, but it blocks 0X only below 1.36 to 1.68 V, not about 1.6 V. A long PMOS pull-up
in place of the resistor, half the pull-up current, and a triode NMOS in the lower leg were tried
and kept or widened the spread. Both ends need a comparison against a reference, which would add a
port to the block (crossing_vo_low in signoff/pending).

## First clock edge after 1X

In 1X the clock comparator's common gate follows the lower input down to about 0.5 V. When MS
closes, both inputs jump to the 0X common mode, and the 1.5 uA of XMPF needs about 100 ns to lift
the gate by 0.7 V. Meanwhile the input pair is cut off, the second stage drifts to mid-rail, and
CLK1 falls 18 to 25 ns early or not at all. Replicas of the gate diodes (XMD1, XMD2, four times
their W/L) now sink from a 1 uA node that rises once neither conducts, and an inverter then turns
on XMPK, which lifts the gate in about 10 ns. In steady 0X and in 1X one replica always conducts,
so XMPK stays off. The second stage's mirror load is now 8/1 um instead of 4/2 um, which removed a
6 ns glitch that remained at slow.

A new block bench (benches/clock_first_edge.sp, about 10 s) drives AC1 and AC2 through 100 ohm and
2 pF as the bridge gives them in 1X, closes MS 25 ns after a zero crossing, pulls both nodes to
the 0X common mode in 5 ns and checks the next five crossings.

| figure (schematic) | before tt / slow / fast | after tt / slow / fast |
|---|---|---|
| clock_first_edge, edges lost of 5, common mode 0.4 V | 1 / 1 / 4 | 0 / 0 / 0 |
| first_edge_delay_ns, common mode 0.4 V | -18.6 / -25.3 / +171.8 | +24.7 / +23.9 / +25.9 |
| clock_comparator, after-1X edges lost | 2 / 2 / 0 | 0 / 0 / 0 |
| clock_comparator offset_mv | +0.01 / +0.13 / -0.14 | -0.23 / -0.07 / -0.45 |
| iclk_0x_ua | 23.3 / 19.8 / 20.9 | 24.4 / 20.9 / 22.0 |

No edge is lost at the four crossings for common modes of -0.3 to 0.6 V, nor with MS closing 12 or
18 ns after the crossing. In the after-1X segment of clock_comparator.sp, where MS closes exactly
at the crossing, slow MOS at 0 C and 1.854 V still loses one edge (two before). In the circuit GS
follows that crossing's own edge, so this timing should not occur, but the case stays listed
(crossing_clock_edge). Raising XMPF to 3 or 4.5 uA, and a stack of two NMOS followers on the drains,
were tried first and did not keep the first edge at tt and slow.

The model bench with all three blocks changed gave pwm_pm_deg 68.6, 64.8 and 68.9 deg at tt, slow
and fast (`signoff sim signoff/tiarect.toml model --corner C`).

## Start-up from zero

`make startup-zero` runs the whole circuit from every node at 0 V (uic) at the slow corner and
50 ohm, with VREF, DVDD and RST_N made from V_O by the host's behavioural supplies. The deck now
prints V_O and STU every 25 cycles and ends at the second check with STU high and V_O inside its
window. It ran once, beside CI for most of its length (commit e363af1 with the deck of this
change, 575 cycles, 177 minutes of analysis, 394 accepted points a cycle, 5.6 % rejected). Figures
from `python3 -m measure.startup` on its waveform:

| event | time | V_O |
|---|---|---|
| passive rectification, V_O at cycle 50 / 100 / 200 | 7.4 / 14.7 / 29.5 us | 0.33 / 0.63 / 1.07 V |
| STU latches, first active edges on both sides | 40.40 us (cycle 274) | 1.293 V |
| RST_N rises (V_O above 1.6 V) | 64.48 us (cycle 437) | 1.605 V |
| V_O enters its window | 80.94 us (cycle 549) | 1.746 V |
| end of the run | 84.81 us (cycle 575) | 1.769 V |

The start-up itself works: the passive bridge carries V_O to STU's threshold (1.285 V at slow),
and the active bridge then takes it into the window. The delay loops do not start cleanly,
though. While V_O climbs from 1.3 to 1.5 V, every control voltage runs to the top of the error
amplifiers' swing (VC_ON1 and VC_ON2 at 1.36 V at cycle 364), and side 1's off-loop then runs
away. VC_OFF1 reaches 1.35 V by cycle 400 and 1.54 V at the end, so side 1 turns off far too early
and its comparator turns MP1 on again within the same half cycle. GP1 falls twice or more in every
cycle from cycle 365 to the end (four times a cycle at the end), while side 2 switches once a cycle with
VC_OFF2 near 0.88 V. V_O still reaches its window, because side 2 and the repeated conduction of
side 1 carry the load, but the run does not show a settled state. The control capacitors should
be held empty until the controller leaves reset, so that the loops start from the state that the
benches start from. That needs a reset input on the half side and a change to the drawn block, so
startup_from_zero stays in signoff/pending.

The first figures of this run read STU's rise as 0.08 us, because while V_O is a few millivolts
STU and the gates sit near half of V_O and cross it without meaning. STU is latched, so the
measurement now takes its last rise.

## Clean-clone run C

Run C is `.ci/run` on a clean clone of commit 93e5f91 with an empty HOME and seven slots, with
the circuits of both changes above: the error amplifier's new window gating and wells, and the
readout buffer, start-up block and clock comparator of the three sections before this one. The
start-up run held the eighth core, and in its last 40 minutes up to seven diagnostic runs shared
the machine, so its 6979 s say little about CI's length. It ended SIGNOFF FAIL for the whole
circuit and SIGNOFF OPEN for the drawn half side. What it showed (schematic unless stated):

| bench | tt | slow | fast |
|---|---|---|---|
| rectifier 50 ohm, V_O (V) | 1.795 to 1.822 | 1.814 to 1.833 | 1.760 to 1.795 |
| rectifier 50 ohm, on-delay (ns) | +0.26 to +0.59 | +0.30 to +0.56 | -1.62 to +0.63 |
| rectifier 50 ohm, off-delay (ns) | -2.26 to +1.10 | -1.93 to +0.97 | -1.51 to +1.26 |
| rectifier 500 ohm, PCE (%) | 80.4 | 83.4 | 79.4 |
| halfside_dc schematic, 20 samples (mV) | -9.51 to +9.31, 4 of 40 outside | -9.02 to +9.24, 3 outside | -10.70 to +9.72, 10 outside |
| testmode | 'timestep too small' at 21.61 us (cycle 146) | readout -2.23 to +3.63 mV, V_O at most 1.861 V | 'timestep too small' at 8.48 us (cycle 58) |
| model_check, transistor PCE at 200 ohm (%) | 90.59 | 90.69 | 84.32 (model 89.48, so +5.16 points) |
| halfside_dc extracted, 20 samples (mV) | -7.47 to +7.53 | -7.28 to +7.09 | -8.04 to +8.16, 2 of 40 outside |

Two of these would fail rows that the circuit met before: testmode_vo at tt and fast (no value),
and model_pce at fast. Four copies of the fast model_check run, each with part of the change taken
out again (`signoff sim signoff/tiarect.toml model_check --corner fast -j 1` in scratch worktrees),
gave a transistor PCE of 88.10 % with the old clock comparator, 84.32 % with the old error
amplifier, 84.33 % with the old start-up block and buffer, and 88.10 % with all three blocks of
the buffer, start-up and clock change taken out. The clock comparator that keeps the first CLK1
edge therefore costs about 4 points of PCE at 200 ohm and fast, which the block benches did not
show. Its edge comes about 2 ns later, and CLK1 clears GS, so the likely cause is the later
release of the shunt, not yet confirmed on a waveform.

Both testmode stops came while the readout buffer was on (READ_EN rises with the forced phase),
and every testmode run with the new buffer logged the rppd model's vmax warning on its 30 kohm
nulling resistor. The rectifier runs, where the buffer is off, all ran through. So the buffer's
new bias loop is the likely cause, though the stops themselves are the Newton restart described
under Why the maximum step stays at 0.4 ns, and their cause is not recorded by ngspice.

The three blocks were therefore put back to their earlier circuits, and the items stay listed
(readout_buffer_current, startup_current, clock_first_edge, crossing_vo_low). The error
amplifier's change stays.

With the three blocks back at their earlier circuits, the present circuit ran testmode at fast
(`signoff sim signoff/tiarect.toml testmode --corner fast -j 1`, schematic) through all 170 cycles:
readouts -7.71 to +2.83 mV (run B -178 mV) and V_O at most 2.018 V. The rectifier runs at 500 ohm
gave PCE 80.37, 83.48 and 79.44 % at tt, slow and fast. The 50 ohm runs and the testmode runs at
tt and slow had not finished when this was written.

## Second turn-on after a turn-off

After every turn-off the comparator was armed again at once, with both offset networks shorted.
When a turn-off came at or before the current's zero, as at the first edge of a 1X burst, the
gate's kick or the body diode lifted AC above V_O, and the comparator turned MP on again while the
tank swung below V_O, so current flowed back from V_O. With the schematic half side this happened
at about one burst start in seven; with the drawn half side, whose first edge of a burst comes
earlier, at most burst starts, and at fast the off-loop then sampled the extra edge, wound side 2's
VC_OFF up to 1.3 V and held that side in two or three turn-ons a half cycle. The delay rows read
cycles 100 to 116 only, and the whole-circuit benches simulated the schematic, so neither showed it.

Two rows of the project's own now look for it. measure/rectifier.py counts the turn-ons (GP falls)
of each side in every half cycle of 1X from cycle 30 to the end, a half cycle ending where AC falls
through V_O/2, and the turn_ons row holds the most at one at 50 ohm: in signoff/tiarect.toml with
the schematic half sides, and in signoff/halfside.toml with the extracted ones. benches/halfside_rearm.sp
drives one half side, its gate driver and the power stage from a sinusoidal coil current across the
tank for 20 cycles, with VC_OFF held at 1.1 V (MP released several ns early) or 1.3 V (near the peak
of the pulse), as a wound-up off-loop would hold it. The rearm row allows one turn-on a half cycle
there, and rearm_stress requires every first release to leave AC at least 20 mV above V_O, without
which the bench would show nothing. With the comparator of commit 93d86ef these rows read:

| figure | tt | slow | fast |
|---|---|---|---|
| halfside_rearm turn-ons, VC_OFF 1.1 / 1.3 V, schematic | 3 / 5 | 4 / 4 | 3 / 5 |
| the same, extracted | 2 / 3 | 2 / 2 | 2 / 3 |
| rectifier 50 ohm turn_ons_max, schematic / drawn half sides | 1 / 2 | 1 / 2 | 1 / 3 |

The drawn fast run of that circuit also drew 977 uA of gate drive (VCR 69.6 %) and found no on-edge
for its delay window. Its analysis took 42.5, 39.2 and 38.9 minutes at tt, slow and fast, and the
schematic 50 ohm runs 33.8, 32.7 and 31.1 minutes (`signoff sim`, eight runs at once).

The comparator now has an ARM node. An inverter on AC (XALP, XALN) trips at 0.756, 0.769 and 0.746 V
at tt, slow and fast, and through a second inverter and XSET it sets ARM once AC has fallen that far
below V_O. XCLR1 and XCLR2 clear ARM once MP conducts (OUT and S_OFF high), and the output is
OUT = X and EN and (ARM or S_OFF), so S_OFF keeps OUT following X through the conduction, and after
the turn-off nothing turns MP on until AC has gone low. ARM holds on its gate charge between those
events and has no keeper.

Attempts:

1. A static latch, ARM_B = NOR(ACL, ARM) and ARM = NOT(S_OFF and OUT or ARM_B), with the output
   holding itself (OUT = X and EN and (ARM or OUT)). It met rearm and rearm_stress at every corner,
   schematic and extracted (one turn-on, lift 460 to 806 mV schematic, 42 to 678 mV extracted), and
   the drawn 50 ohm runs gave one turn-on a half cycle. But three of twelve schematic whole-circuit
   runs at the 0.4 ns maximum step stopped with 'timestep too small': rectifier 50 ohm at tt (11.11 us)
   and fast (9.36 us), testmode at tt (13.65 us). A 0.35 ns step took the three 50 ohm runs through but moved the
   slow off-delay to -2.04 ns, outside the row that it meets, and the drawn tt run stopped at 7.45 us.
   abstol 1e-11 and vntol 5e-5 took the 50 ohm runs through but gave -2.14 ns at slow and a V_O drift
   of -18.2 mV, and testmode at tt stopped at 13.06 us. itl4 = 50 did not move the stops.
2. The latch cleared by S_OFF and NX, without the output holding itself: the 50 ohm fast run
   stopped at 5.88 us; tt, slow and the three drawn runs ran through.
3. The ARM node without a keeper, the output held by S_OFF (kept). Figures below. Its
   drawn run at fast stopped too (see below).

The first two both added a regenerative loop beside the comparator's edges, and the readout
buffer's bias loop and the clock comparator's catch-up, which stopped runs the same way, added
feedback loops too (Clean-clone run C). The kept circuit adds no latch of its own: OUT is held
through the gate driver and S_OFF, a loop as slow as GP. Its twelve schematic
whole-circuit runs of run D all went through, but its drawn run at fast stopped (below), so the
change lowered the rate of these stops in these runs without removing them. ngspice records no
cause for them, and a stop moves or vanishes with any small change of the deck, so this is a
reading of which runs stopped, not a proof.

The kept circuit on the re-arm bench in run D (below), turn-ons a half cycle and the lift of AC
above V_O after the first release:

| halfside_rearm, VC_OFF 1.1 / 1.3 V | tt | slow | fast |
|---|---|---|---|
| schematic, turn-ons | 1 / 1 | 1 / 1 | 1 / 1 |
| schematic, lift (mV) | 615 / 754 | 790 / 806 | 460 / 688 |
| extracted, turn-ons | 1 / 1 | 1 / 1 | 1 / 1 |
| extracted, lift (mV) | 288 / 678 | 556 / 612 | 62 / 617 |

At the four crossings (`signoff sim benches/crossings.toml comparator_offset halfside_rearm`,
schematic) the re-arm bench gives one turn-on a half cycle with lifts of 689 to 817 mV at 1.3 V.

benches/comparator_offset.sp now reads every trip on a slow transient ramp of AC, because ARM is set
only when AC falls low and a DC sweep would leave it undefined. The same bench on the comparator of
commit 93d86ef and on the present one (`signoff sim` with a scratch configuration that adds this
bench to signoff/tiarect.toml, schematic, tt / slow / fast):

| figure | 93d86ef | present |
|---|---|---|
| offset with both networks shorted (mV) | +1.09 / -2.49 / +3.37 | +1.13 / -2.44 / +3.40 |
| on-offset at VC_ON = VO (mV) | 826.4 / 720.3 / 910.9 | 826.2 / 720.1 / 910.5 |
| off-offset at VC_OFF = 1.2 V (mV) | 42.9 / 52.0 / 29.4 | 42.8 / 51.9 / 29.3 |
| on-delay with offsets near zero (ns) | 1.48 / 1.53 / 1.45 | 1.51 / 1.56 / 1.48 |
| off-delay with offsets near zero (ns) | 3.84 / 4.98 / 3.20 | 4.02 / 5.21 / 3.36 |
| quiescent current (uA) | 25.3 / 23.0 / 27.6 | 26.0 / 23.6 / 28.6 |

The off edge is 0.16 to 0.23 ns slower, because NX is now pulled down through three devices in
series. The half side is redrawn with the eleven devices of the re-arm path and the wider output
NAND: DRC clean, LVS match, 112,260 um2 (111,360 um2 before), 310 extracted devices (299 before).

Run D is `make test` with the circuit of commit e752b48 in the working tree (not a clean clone),
eight slots, 71 minutes of wall time and 447 CPU-minutes. It ended SIGNOFF FAIL for the whole
circuit only because the pending row of the re-arm row no longer failed, and SIGNOFF OPEN for the
drawn half side. Every row that the whole circuit met before met again, and the schematic offset
samples stayed within 0.05 mV of run C. What changed (schematic unless stated):

| figure | tt | slow | fast |
|---|---|---|---|
| rectifier 50 ohm, turn_ons_max, schematic | 1 | 1 | 1 |
| the same, drawn half sides | 1 | 1 | stopped at cycle 94.6 |
| rectifier 50 ohm, V_O (V) | 1.795 to 1.822 | 1.790 to 1.824 | 1.758 to 1.797 |
| rectifier 50 ohm, on-delay (ns) | +0.17 to +0.57 | +0.42 to +0.64 | +0.15 to +0.62 |
| rectifier 50 ohm, off-delay (ns) | -2.48 to +1.13 | -1.89 to +0.97 | -1.49 to +1.20 |
| rectifier 50 ohm, drawn, off-delay (ns) | -6.30 to +0.71 | -5.92 to +1.69 | |
| rectifier 50 ohm, PMOS gate drive (uA) | 534 | 548 | 482 |
| rectifier 500 ohm, PCE (%) | 80.3 | 83.5 | 79.4 |
| testmode readout (mV) | -1.87 to +2.62 | -2.22 to +1.95 | -7.44 to +3.20 |
| model_check, model PCE less transistor PCE (pp) | +2.28 | +1.09 | +1.40 |
| halfside_dc extracted, 20 samples (mV) | -13.62 to +3.37 | -13.16 to +3.30 | -14.62 to +4.00 |

The extracted offsets moved because the samples are new draws, not because the paths changed. Each
sample's seed draws mismatch device by device in the order of the netlist. The schematic keeps its
order, but the redrawn comparator changes the order of the extracted devices from the 13th device
on, so almost every device of the paths gets another draw. The spread is that of run C (sigma 3.6
to 4.0 mV a path); with a mean near -2.2 mV about 6 % of values are expected outside 8 mV, and run D
has 8 of 120 outside against 2 in run C. The row was met at tt and slow in run C only by those draws.
Without mismatch the extracted paths read -1.76 / -0.87, -1.56 / -1.06 and -2.05 / -0.45 mV (on /
off) at tt, slow and fast (`signoff sim signoff/halfside.toml halfside_dc --samples 0`), within
0.06 mV of the layout before this change.

The drawn fast run stopped with 'timestep too small' at 13.95 us, 6 ns after GS falls at the end of
a 0X stretch, with xdut.out1 as the trouble node. A copy of the run's deck that also saves side 1's
comparator nodes stopped at the same time: X, XS, OUT, ARM, EN and AWAKE were all settled there,
with AC1 at -0.66 V and rising slowly, so the stop is not at an edge of the comparator. Up to the
stop (cycles 30 to 94.6, `python3 -m measure.rectifier` on its waveform) both sides turn on once a
half cycle, with 468 uA of gate drive against 977 uA with the comparator of 93d86ef.
A copy of the same deck with a 0.35 ns maximum step, which the configuration does not use, ran
through all 118 cycles in 33.4 minutes: one turn-on a half cycle on both sides, V_O 1.758 to
1.794 V, PCE 92.8 %, 513 uA of gate drive, on-delay +0.62 to +0.97 ns and off-delay -13.83 to
+2.05 ns. The drawn half side's turn-off thus comes far too early at fast, as it does by up to
6.3 ns at tt and slow; the re-arm keeps that early release from turning MP on again, but the
early release itself belongs to the drawn off path (halfside_extracted_in_models).

Analysis times in run D: rectifier at 50 ohm 27.8, 27.1 and 23.4 minutes at tt, slow and fast; at
500 ohm 16.6, 15.0 and 10.0; testmode 39.4, 39.3 and 39.1; model_check's transistor run 10.0 at each
corner; the drawn half sides 34.8 and 33.5 minutes at tt and slow, and 25.7 minutes to the stop at
fast. These are 25 to 30 % shorter than in run B (seven slots beside a start-up run) for the same
cycles; how much of that is the machine and how much the circuit was not separated.

`.ci/run` on a clean clone of commit c7c0d85 with an empty HOME took 3649 s on eight cores and ended
SIGNOFF OPEN for both configurations, with the figures of run D (the drawn fast run stopped at the
same time point).
