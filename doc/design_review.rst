Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and
the plan. Each worked concrete cases by hand and reported the faults that it could show. The table
keeps each finding, how the plan was changed, and what in this project exercises it now. A second
review of the plan added cases R1 to R5 at the end.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - 50 ohm, slow corner, steady 1X. AC nears V_O at over 0.11 V/ns before turn-on but the
       clamped node moves only 3 to 4.5 mV/ns at turn-off, so 7 ns of loop delay needs about
       0.78 V of on-offset and 32 mV of off-offset. The first ranges (600 and 150 mV, ratio 4) left
       turn-on about 6 ns late.
     - high
     - Comparator plus driver delay at most 4 ns, on-offset up to 1 V, off-offset up to 60 mV,
       coarse device 50 to 100 times the off device.
     - rectifier delay_on_ns at 50 ohm; benches/comparator_offset.sp (offset against VC)
   * - O2
     - 50 ohm, fast corner, empty C_C. An 8 uA amplifier over a 20 ns window into 2 pF moves VC by
       4 to 10 mV an edge, so the loops need 62 to 230 edges and cycles 100 to 115 are still late.
     - high
     - C_C about 1 pF, windows about 40 ns, at least 20 mV an edge at full error, range crossed in
       50 edges or fewer, gain per edge 0.2 to 0.5 near lock.
     - rectifier delay rows in cycles 100 to 115; benches/halfside_tran.sp (VC against edge count)
   * - O3
     - Every corner, off edge. A 12 uA follower into 0.6 pF lags by 1.5 to 1.9 ns, and at slow the
       sampling switch has only about 80 mV of overdrive.
     - high
     - 0.2 pF hold capacitors, 25 uA followers, shifted level 0.5 to 0.7 V, switch time constant
       at most 0.15 ns, off-sample about 2 ns after GP.
     - rectifier delay_off_ns; benches/tracking.sp (level shifter and sampler lag)
   * - O4
     - Every 0X entry, worst at fast. MS draws its gate charge from the floating tank and lifts both
       AC nodes by about 0.6 V, GS drops, and GS chatters with false sampling edges.
     - medium to high
     - 0X entry is a latch in zvs_driver, set by P and both-low, cleared on the first CLK1 edge
       after P falls.
     - gs_sets_max printed by the rectifier measurement; benches/zvs_driver.sp
   * - O5
     - Slow corner, 0 C, 1.75 V. The ramp and the control voltages sit in the dead band between a
       PMOS pair (up to 0.81 V) and an NMOS pair (from 1.0 V).
     - medium
     - Ramp from 0 to about 0.5 V into a PMOS-input PWM comparator. Readout buffer with
       complementary weak-inversion pairs over 0.1 to 1.2 V.
     - readout row at every corner; benches/buffer_dc.sp at the slow corner
   * - L1
     - Start from V_O = 0 at ss, 0 C, 3.6 V, 50 ohm. The passive bridge settles at 1.44 to 1.62 V
       while two stacked thresholds need 1.55 to 1.65 V, so STU never rises.
     - high
     - Diode stack on an rppd divider tap, threshold 1.0 to 1.4 V over corners, every block works
       from its corner's STU level, start-up from zero recorded.
     - startup.vstu_on_v row at every corner. The start-up from zero is built
       (benches/startup_zero.sp, ``make startup-zero``) but has not been run through, and is
       listed in signoff/pending.
   * - L2
     - 50 ohm. AC rises through V_O at 170 to 246 mV/ns, so 600 mV of on-offset buys only 2.5 to
       3.6 ns against a 6 ns delay.
     - high
     - As O1.
     - as O1
   * - L3
     - 50 ohm, MS released at an arbitrary phase. About one release in ten gives an early turn-on or
       a runt with a reverse pulse near 0.9 A and false samples.
     - medium
     - MS released only on a CLK1 edge. Windows shut for the first edges after 0X. A GP edge with
       no AC crossing fails the delay figure.
     - rectifier delay figures take every edge in cycles 100 to 115, including the first after a
       release, and a runt prints nan (tests/test_measure.py)
   * - L4
     - TEST rising at 500 ohm, 4.4 V, fast. 100 forced 1X cycles lift V_O by about 0.7 V and the
       PWM integrator winds up.
     - medium
     - V_EA clamped to the ramp span, integrator held while FORCE_1X is high, tester load stated as
       50 ohm.
     - testmode_vo row; the model's load step from 500 to 50 ohm (model bench)
   * - L5
     - DVDD rises after STU. The controller never sees a reset and wakes with its outputs at
       random.
     - medium
     - Host RST_N pin. Reset is RST_N and a synchronised STU. level_up reads low without DVDD.
     - every whole-circuit bench holds RST_N low for two cycles; benches/logic_tb.sv starts with
       DVDD and RST_N after STU, and benches/logic_reset_tb.sv resets from STU alone
   * - B1
     - Fast corner, 4.4 V, 500 ohm. The 0X current grows with drive, so PCE falls below 72 % with a
       0.14 ohm shunt and a small receive coil.
     - high
     - Receive coil about 2 uH, R_on(MS) about 0.1 ohm, the loss budget worked at the fast corner.
     - pce_500 row at every corner
   * - B2
     - 50 ohm. The off-edge error is R_on dI/dt, 2 to 4 mV/ns, so 5.4 mV of path offset costs 1.3
       to 2.7 ns, and GP kicks the node by another 3 to 4 mV.
     - high
     - Off-sample about 2 ns after GP, when the released node moves near 10 mV/ns, and a dummy
       cancels the kick.
     - rectifier delay_off_ns; halfside_dc offset row
   * - B3
     - CI. At 800 to 1000 steps a cycle a 176-cycle run takes 29 to 53 minutes, and twelve runs fill
       two waves of over an hour.
     - medium
     - Runs of 136 and 170 cycles, the first whole-circuit run timed, CI aimed at 25 to 45
       minutes.
     - timed run in doc/design_notes.md; .ci/run prints its wall time
   * - B4
     - A 12 uA follower into 0.6 pF cannot meet 0.5 ns of lag, and 45 to 60 uA followers would push
       the control current towards 500 uA.
     - medium
     - As O3, with the control budget at 330 uA.
     - as O3; icontrol row
   * - B5
     - Offset row. With a path sigma of 2.7 mV, 8 mV is under 3 sigma and one of 40 offsets falls
       outside 11 to 65 % of the time.
     - medium
     - Path sigma at most 1.8 mV and systematic offset at most 1 mV, input devices of 50 to
       100 um2.
     - offset row, 20 fixed-seed samples at every corner
   * - R1
     - 500 ohm at 4.4 V. Each 1X burst lasts about 1.25 cycles and starts on the same phase, and
       the windows stay shut for the first edges after 0X, so at least one side never corrects
       and its 1 pF control capacitors drift on leakage.
     - high
     - Not fixed yet. A minimum 1X burst that opens every window on both sides, with pulse
       skipping at light load, is the intended fix.
     - listed in signoff/pending; the rectifier bench at 500 ohm saves the four control voltages
   * - R2
     - Start-up at the fast corner with the host's reference still down. STU rises near 1.0 V,
       the divided V_O exceeds a VREF near 0 V, EA goes to its floor and MS shorts the tank, so V_O
       falls back below the STU release and the cycle repeats.
     - high
     - Not built yet. 0X must be blocked until V_O passes about 1.6 V by a detector that needs no
       VREF, and the recorded start-up must derive VREF and DVDD from V_O.
     - listed in signoff/pending with the recorded start-up from zero
   * - R3
     - PCE at 500 ohm. C_L gives up 1.8 nJ for every millivolt that V_O falls, against 31 nJ of
       load energy in the window, so a small sag reads as several points of efficiency.
     - medium
     - The measurement takes the energy into R_L and C_L together, through one ammeter, over
       whole PWM periods.
     - rectifier pce_pct; tests/test_measure.py checks charge taken from C_L
   * - R4
     - Off edge. The off-loop settles where the sample taken about 2 ns after GP reads zero, so
       AC crosses V_O about 2 ns after GP and the residual is about -2 ns before any offset.
     - high
     - A 3.8 fF cap_cmim from WIN_OFF onto the held AC node lifts it by about 16 mV after the
       hold, so a turn-off on time samples as zero; it does not show in the DC offset bench because
       the samplers track there.
     - rectifier delay_off_ns; benches/halfside_tran.sp
   * - R5
     - Readout. If the mux kicks C_C by 10 mV and the readout is compared with the kicked
       voltage, a 12 mV error from the held value reads as 2 mV.
     - medium
     - The readout is compared with each control voltage as FREEZE rises, before any step. The
       mux breaks before it makes, and its kick on 1 pF is 2.8 to 3.3 mV. Its first connection,
       to a discharged output at FREEZE, took 7 mV from VC_ON1 at tt, so READ_EN now rises at the
       start of the forced phase, while the on-loop can replace the charge.
     - testmode readout_error_mv; benches/readout_mux.sp; tests/test_measure.py checks the
       reference is taken before the kick

Review of the first whole circuit
---------------------------------

The first whole circuit was read as a design review reads netlists, benches and measurements, three
12-cycle whole-circuit runs were timed with ``rusage all``, and a clean clone was run through CI. The
plan was revised and read once more by a reviewer who had only the requirements and the revised
plan. Rows D are design faults, M are faults of the benches and measurements, P are faults of the
revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Run time. A 0.5 ns print step with no maximum step forced 295 of about 412 points a carrier
       cycle, 19 % of the points were rejected, and a 136-cycle run took 35 CPU-minutes at typical
       and about 100 at slow, where the sparse solver's fill-in grew six-fold.
     - high
     - KLU in every transient whole-circuit deck, milliohm wiring folded into the on-resistances
       until the stage is drawn, a maximum step set apart from the print step, and no more runs
       at once than cores.
     - run times, points a cycle and rejected share per corner in doc/design_notes.md. KLU was
       later dropped again for D6, and the relative tolerance loosened to 5e-3. Still about three
       times over budget (whole_circuit_runtime in signoff/pending). The 50 ohm runs now stop at
       cycle 118 and the 500 ohm runs two cycles after their third burst start. A maximum step
       above 0.4 ns fails because ngspice restarts a failed Newton step of the OSDI devices from
       the diverged iterate (doc/design_notes.md).
   * - D2
     - The error amplifier's cascode-gate window switches were NMOS and could not pass the 1.2 V
       cascode bias, so the output cascode stayed in triode through the window, VC_ON stuck near
       0.23 V and turn-on ran 2.0 to 2.4 ns late.
     - high
     - Transmission gates for the cascode-gate switches at first. Each cascode gate is now an
       inverter between its bias line and a rail, driven from a local window buffer, which passes
       the full bias and fixes the switching order against the drawn block's wire loads.
     - rectifier delay_on_ns at every corner; benches/halfside_tran.sp; halfside_dc extracted
   * - D3
     - The off-offset devices were gated straight from VC_OFF. The whole need sat in a narrow band
       of VC_OFF, so the loop gain per edge went from 0.05 to above 1, and their channel charge
       pumped the 1 pF control capacitor, so the frozen VC_OFF1 read 27 mV low.
     - high
     - Each control voltage drives its offset devices through a level-preserving follower with
       its own decoupling, and the offset devices are resized so that the law spans most of the
       swing.
     - rectifier delay_off_ns and testmode readout_error_mv at every corner;
       benches/comparator_offset.sp
   * - D4
     - 500 ohm, fast. PCE was 69.2 %. The half sides stayed biased through 0X, about 90 % of the
       time, and no error-amplifier window opened at 500 ohm.
     - high
     - The comparators, VO-side shifters and error amplifiers idle through 0X and wake before the
       burst, and a 1X burst lasts at least three carrier cycles, with whole periods skipped.
     - pce_500 at every corner; windows_open row at 500 ohm; benches/halfside_wake.sp
   * - D5
     - Offset. Each shifter's own small bias diode and the half side's small current split set
       about 45 mV of offset per unit of current mismatch, so the paths spread from -22.5 to
       +20.5 mV.
     - high
     - One bias diode per side shared by both shifters, with larger and longer mirrors.
     - offset row, 20 samples at every corner
   * - D6
     - Operating points. Four of nine whole-circuit runs and two slow halfside_dc samples reached
       their operating point only through ngspice's transient fallback, which ignores the start
       state and can leave latches metastable.
     - high
     - The circuit's own reset holds every latch and nodesets sit on the bistable nodes. KLU
       itself stalled gmin stepping at slow with false singular refactors, so the whole-circuit
       decks use the default sparse solver.
     - signoff's report of every bench; every corner converges by dynamic gmin stepping
   * - D7
     - Drawn half side, 50 ohm. A kick or early release lifts AC above V_O after turn-off; the
       comparator, re-armed at once, turns MP on again.
     - high
     - Re-armed only after AC falls below 0.75 V.
     - turn_ons and rearm rows
   * - M1
     - The whole-circuit decks started the type-II network from values read off earlier runs for
       each corner and load.
     - high
     - One start formula by load, written once in benches/start.inc and the same at every corner.
     - vo and function rows; vo_settled row
   * - M2
     - Delays were taken from GP edges only, so a side whose gate stuck high dropped out and the
       figure passed on the other side's edges.
     - high
     - Every crossing of V_O by AC1 and AC2 with GS low in cycles 100 to 116 needs its GP edge, and
       every GP edge its crossing, or the figure is nan.
     - tests/test_measure.py (stuck gate, runt)
   * - M3
     - halfside_dc rebuilt the path from leaf blocks with four ideal equal bias currents, so the
       half side's own current split never mismatched, and a drawn half side could not be judged.
     - high
     - halfside_dc instantiates the halfside cell and biases it through its own mirrors from one
       source.
     - offset row in signoff/tiarect.toml (schematic) and signoff/halfside.toml (extracted)
   * - M4
     - The measurement tests had no current into AC2 and equal last periods, so a PCE without the
       AC2 term or over the wrong two periods passed.
     - medium
     - AC2 carries part of the input, and the periods differ.
     - tests/test_measure.py
   * - M5
     - gs_sets_max and vo_max_v were printed and bound by nothing.
     - medium
     - Both are bounded as rows of the project's own.
     - gs_chatter and testmode_vo rows in signoff/tiarect.toml
   * - P1
     - Slow, 0 C, 1.746 V. The offset devices need gates of 0.5 to 0.97 V from control voltages of
       0.45 to 1.5 V. An NMOS source follower keeps the gate below 0.63 V and a PMOS follower above
       1.3 V.
     - high
     - A level-preserving follower that passes 0.1 to 1.0 V at slow, 0 C and 1.746 V.
     - follower_range rows (benches/follower_dc.sp) at every corner; delay rows
   * - P2
     - Skipping hung on the PWM comparator's offset, because the ramp reset to about 2 mV and V_EA
       was clamped at the ramp floor. With the wrong sign every period started a burst of three
       cycles, twice the load's need, and V_O left its window at 500 ohm.
     - high
     - The ramp starts from a stiff pedestal of about 80 mV, V_EA's floor clamp lies at least
       40 mV below it, and a period is skipped when P stays high through its RAMP_RST cycle.
     - vo row and gs_chatter row at 500 ohm; benches/ramp.sp
   * - P3
     - With skipping, two whole PWM periods hold zero, one or two bursts, so PCE over them reads
       anywhere from 39 % to 1000 %.
     - high
     - PCE and mean V_O are taken from one burst start to the second after it where periods are
       skipped.
     - pce_500; tests/test_measure.py (skipping waveform). The 500 ohm runs end two cycles after
       their third burst start, so their window holds two burst intervals
   * - P4
     - One start value for every corner and load with the zero at a fifth of crossover leaves the
       slowest closed-loop root at about 96 carrier cycles, and V_O 43 mV off at cycle 104.
     - medium
     - The per-load start formula of M1, which leaves 16 mV or less.
     - vo and function rows; vo_settled row
   * - P5
     - At the first landing's slow-corner cost, twelve whole-circuit runs need at least 210
       CPU-minutes, which a 2-core machine cannot fit in 120 minutes.
     - medium
     - The slow corner's extra cost was fill-in, which KLU removed, and which is gone with the
       sparse solver too now that the milliohm wiring is folded away. Each corner is profiled.
     - run times per corner in doc/design_notes.md
