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
     - startup.vstu_on_v row at every corner. The recorded start-up from zero is not built yet
       and is listed in signoff/pending.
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
     - testmode prints vo_max_v. The model's load step is not built yet (signoff/pending).
   * - L5
     - DVDD rises after STU. The controller never sees a reset and wakes with its outputs at
       random.
     - medium
     - Host RST_N pin. Reset is RST_N and a synchronised STU. level_up reads low without DVDD.
     - every whole-circuit bench holds RST_N low for two cycles. The logic bench case with DVDD
       and RST_N after STU is not built yet (signoff/pending).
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
       mux breaks before it makes, and its kick on 1 pF is 2.8 to 3.3 mV.
     - testmode readout_error_mv; benches/readout_mux.sp; tests/test_measure.py checks the
       reference is taken before the kick
