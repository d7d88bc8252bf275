import numpy as np
import pytest

from measure import halfside_rearm, rectifier, startup, testmode
from measure.waveforms import CYCLE_S, MeasurementError, crossings, integral, read_table

STEP = 0.05e-9


def grid(cycles):
    return np.arange(0.0, cycles * CYCLE_S, STEP)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    path.write_text(text + "\n")
    return path


def rectifier_wave(cycles=137, on_delay=(1.5, -0.7), off_delay=(-0.5, 0.8), input_watts=0.1, output_watts=0.09):
    """A side's AC is a triangle that crosses V_O up at 0.2 T and down at 0.3 T; GP switches around those instants.

    AC1 takes 60 % of the input power and AC2 40 %, so a figure that drops either term is off.
    """
    time = grid(cycles)
    phase = (time / CYCLE_S) % 1.0
    vo = np.full_like(time, 1.8)
    wave = {"time": time, "vo": vo}
    for side, (on, off) in enumerate(zip(on_delay, off_delay)):
        shifted = (phase + 0.5 * side) % 1.0
        wave[f"ac{side + 1}"] = 1.8 + 4.0 * (0.05 - np.abs(shifted - 0.25))
        gate_on = (shifted >= 0.2 + on * 1e-9 / CYCLE_S) & (shifted < 0.3 + off * 1e-9 / CYCLE_S)
        wave[f"gp{side + 1}"] = np.where(gate_on, 0.0, 1.8)
        wave[f"win_on{side + 1}"] = np.where((shifted >= 0.3) & (shifted < 0.5), 1.8, 0.0)
        wave[f"win_off{side + 1}"] = np.where((shifted >= 0.35) & (shifted < 0.55), 1.8, 0.0)
    for side, share in ((1, 0.6), (2, 0.4)):
        ac = wave[f"ac{side}"]
        wave[f"iac{side}"] = share * input_watts * ac / np.mean(ac ** 2)
    wave["iload"] = np.full_like(time, output_watts / 1.8)
    wave["gs"] = np.zeros_like(time)
    wave["ramp_rst"] = np.where((time / CYCLE_S) % 16 < 1, 1.2, 0.0)
    wave["ictl"] = np.full_like(time, 300e-6)
    wave["idvdd"] = np.full_like(time, 5e-6)
    wave["idrv"] = np.full_like(time, 1e-3)
    return wave


def skipping_wave(burst_periods=(0, 2, 5, 7, 10), burst_joules=(1e-9, 2e-9, 3e-9, 4e-9, 5e-9), cycles=170):
    """Light load: 3-cycle bursts 0.3 cycles after RAMP_RST in some periods, 0X (GS high) elsewhere."""
    wave = rectifier_wave(cycles=cycles)
    cycle = wave["time"] / CYCLE_S
    gs = np.full_like(cycle, 1.8)
    scale = np.zeros_like(cycle)
    for period, joules in zip(burst_periods, burst_joules):
        burst = (cycle >= 16 * period + 0.3) & (cycle < 16 * period + 3.3)
        gs[burst] = 0.0
        # each burst takes its own energy from the input, split 60/40 between AC1 and AC2
        scale[burst] = joules / (3 * CYCLE_S)
    wave["gs"] = gs
    for side, share in ((1, 0.6), (2, 0.4)):
        ac = wave[f"ac{side}"]
        wave[f"iac{side}"] = share * scale * ac / np.mean(ac ** 2)
    return wave


def figure(found, name):
    return [value for key, value in found if key == name]


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, -1) == pytest.approx([1.75])


def test_integral_interpolates_its_ends():
    time = np.linspace(0.0, 1.0, 11)
    assert integral(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)


def test_delays_have_the_right_sign_and_edge():
    found = rectifier.figures(rectifier_wave())
    on, off = figure(found, "delay_on_ns"), figure(found, "delay_off_ns")
    assert len(on) == 32 and len(off) == 32
    assert sorted(on) == pytest.approx([-0.7] * 16 + [1.5] * 16, abs=0.06)
    assert sorted(off) == pytest.approx([-0.5] * 16 + [0.8] * 16, abs=0.06)


def test_delays_follow_the_side_in_both_orders():
    first = rectifier.figures(rectifier_wave(on_delay=(1.9, 0.2)))
    second = rectifier.figures(rectifier_wave(on_delay=(0.2, 1.9)))
    assert max(figure(first, "delay_on_ns")) == pytest.approx(1.9, abs=0.06)
    assert max(figure(second, "delay_on_ns")) == pytest.approx(1.9, abs=0.06)


def test_stuck_gate_is_a_failed_figure():
    wave = rectifier_wave()
    wave["gp1"] = np.full_like(wave["time"], 1.8)
    found = rectifier.figures(wave)
    for name in ("delay_on_ns", "delay_off_ns"):
        values = figure(found, name)
        assert len(values) == 32 and sum(np.isnan(values)) == 16


def test_runt_turn_on_is_a_failed_figure():
    wave = rectifier_wave()
    wave["ac1"] = np.full_like(wave["time"], 1.0)
    on = figure(rectifier.figures(wave), "delay_on_ns")
    assert any(np.isnan(on)) and not all(np.isnan(on))


def add_turn_on(wave, side, cycle, start=0.33, stop=0.36):
    """A second turn-on of one side after its turn-off, with AC still near V_O."""
    time = wave["time"]
    phase = time / CYCLE_S - cycle - 0.5 * (side - 1)
    wave[f"gp{side}"] = np.where((phase >= start) & (phase < stop), 0.0, wave[f"gp{side}"])
    return wave


def test_one_turn_on_a_half_cycle_on_both_sides():
    assert figure(rectifier.figures(rectifier_wave()), "turn_ons_max") == [1, 1]


def test_second_turn_on_counts_on_its_own_side_in_both_orders():
    assert figure(rectifier.figures(add_turn_on(rectifier_wave(), 2, 40)), "turn_ons_max") == [1, 2]
    assert figure(rectifier.figures(add_turn_on(rectifier_wave(), 1, 90)), "turn_ons_max") == [2, 1]


def test_turn_ons_before_cycle_30_or_in_0x_are_not_counted():
    early = add_turn_on(rectifier_wave(), 1, 20)
    assert figure(rectifier.figures(early), "turn_ons_max") == [1, 1]
    shunted = add_turn_on(rectifier_wave(), 2, 50)
    cycle = shunted["time"] / CYCLE_S
    shunted["gs"] = np.where((cycle >= 50.8) & (cycle < 50.9), 1.8, 0.0)
    assert figure(rectifier.figures(shunted), "turn_ons_max") == [1, 1]


def test_side_that_never_turns_on_has_no_turn_on_figure():
    wave = rectifier_wave()
    wave["gp2"] = np.full_like(wave["time"], 1.8)
    turn_ons = figure(rectifier.figures(wave), "turn_ons_max")
    assert turn_ons[0] == 1 and np.isnan(turn_ons[1])


def rearm_wave(release=0.27, extra=None, cycles=20):
    """AC as side 1 of rectifier_wave; GP low from the turn-on at 0.2 T to an early release, and over extra."""
    wave = rectifier_wave(cycles=cycles)
    phase = (wave["time"] / CYCLE_S) % 1.0
    low = (phase >= 0.2) & (phase < release)
    if extra:
        low |= (phase >= extra[0]) & (phase < extra[1])
    return {"time": wave["time"], "ac": wave["ac1"], "vo": wave["vo"], "gp": np.where(low, 0.0, 1.8)}


def test_rearm_known_answer():
    found = dict(halfside_rearm.figures(rearm_wave()))
    assert found["turn_ons_max"] == 1
    # AC is 1.92 V at the release and falls from there
    assert found["release_lift_mv"] == pytest.approx(120.0, abs=2.0)


def test_rearm_second_turn_on_counts_and_lift_is_the_first_release():
    found = dict(halfside_rearm.figures(rearm_wave(extra=(0.28, 0.29))))
    assert found["turn_ons_max"] == 2
    assert found["release_lift_mv"] == pytest.approx(120.0, abs=2.0)


def test_rearm_release_below_vo_shows_no_lift():
    found = dict(halfside_rearm.figures(rearm_wave(release=0.32)))
    assert found["release_lift_mv"] < 0


def test_rearm_without_a_release_fails():
    wave = rearm_wave()
    wave["gp"] = np.full_like(wave["time"], 1.8)
    with pytest.raises(MeasurementError):
        halfside_rearm.figures(wave)


def test_rearm_reads_a_written_table(tmp_path, capsys):
    wave = rearm_wave()
    path = write_table(tmp_path / "halfside_rearm.txt", wave)
    assert halfside_rearm.main([str(path)]) == 0
    assert "turn_ons_max = 1" in capsys.readouterr().out
    path.write_text("time ac vo\n0 1 1.8\n1e-9 1 1.8\n")
    assert halfside_rearm.main([str(path)]) == 1


def test_efficiency_is_output_over_input_of_both_sides():
    found = rectifier.figures(rectifier_wave(input_watts=0.1, output_watts=0.09))
    assert figure(found, "pce_pct") == [pytest.approx(90.0, rel=1e-3)]
    wave = rectifier_wave(input_watts=0.1, output_watts=0.09)
    wave["iac2"] = 2 * wave["iac2"]
    assert figure(rectifier.figures(wave), "pce_pct") == [pytest.approx(90.0 / 1.4, rel=1e-3)]


def test_efficiency_counts_charge_taken_from_the_load_capacitor():
    wave = rectifier_wave(input_watts=0.1, output_watts=0.09)
    start, stop, _ = rectifier.pwm_window(wave)
    # C_L gives up charge: the load network takes less than R_L alone
    wave["iload"] = wave["iload"] - 1e-3
    assert rectifier.efficiency(wave, start, stop) == pytest.approx(100 * (0.09 - 1.8e-3) / 0.1, rel=1e-3)


def test_ripple_reports_both_extremes_in_either_order():
    for dip, peak in ((103.5, 120.2), (120.2, 103.5)):
        wave = rectifier_wave()
        cycle = wave["time"] / CYCLE_S
        wave["vo"] = wave["vo"] - 0.03 * (np.abs(cycle - 110.0) < 0.1) + 0.02 * (np.abs(cycle - 125.0) < 0.1)
        wave["vo"] = wave["vo"] - 0.5 * (np.abs(cycle - dip) < 0.1) + 0.5 * (np.abs(cycle - peak) < 0.1)
        low, high = rectifier.ripple(wave)
        # the closing window is the last 32 cycles, 105 to 137
        if dip < 105:
            assert (low, high) == (pytest.approx(1.77), pytest.approx(2.3))
        else:
            assert (low, high) == (pytest.approx(1.3), pytest.approx(1.82))


def test_cut_run_fails():
    with pytest.raises(MeasurementError):
        rectifier.ripple(rectifier_wave(cycles=60))
    low, high = rectifier.ripple(rectifier_wave(cycles=70))
    assert (low, high) == (pytest.approx(1.8), pytest.approx(1.8))


def test_run_that_ends_before_the_delay_window_closes_has_no_delay_figure():
    on, off = rectifier.delays(rectifier_wave(cycles=110))
    assert len(on) == 2 and len(off) == 2 and np.all(np.isnan(on + off))


def test_window_is_the_last_two_whole_periods():
    wave = rectifier_wave()
    start, stop, _ = rectifier.pwm_window(wave)
    assert (start / CYCLE_S, stop / CYCLE_S) == (pytest.approx(96, abs=0.01), pytest.approx(128, abs=0.01))


def test_unequal_last_periods_set_efficiency_and_drift():
    wave = rectifier_wave(input_watts=0.1, output_watts=0.09)
    period = (wave["time"] / CYCLE_S // 16).astype(int)
    gain = 1.0 + 0.1 * period
    wave["iac1"] = wave["iac1"] * gain
    wave["iac2"] = wave["iac2"] * gain
    wave["vo"] = np.where(period == 7, 1.81, 1.8)
    found = rectifier.figures(wave)
    delivered = 0.09 / 1.8 * (1.8 + 1.81) * 16 * CYCLE_S
    taken = 0.1 * 16 * CYCLE_S * (1.6 + 1.7)
    assert figure(found, "pce_pct") == [pytest.approx(100 * delivered / taken, rel=2e-3)]
    assert figure(found, "vo_drift_mv") == [pytest.approx(10.0, abs=0.05)]
    assert figure(found, "vo_mean_v") == [pytest.approx(1.805, abs=1e-4)]


def test_skipping_window_runs_from_burst_start_to_burst_start():
    wave = skipping_wave()
    start, stop, _ = rectifier.pwm_window(wave)
    assert (start / CYCLE_S, stop / CYCLE_S) == (pytest.approx(80.3, abs=0.01), pytest.approx(160.3, abs=0.01))
    # the bursts of periods 5 and 7 fall inside, 3 nJ and 4 nJ
    delivered = 0.09 * (stop - start)
    found = rectifier.figures(wave)
    assert figure(found, "pce_pct") == [pytest.approx(100 * delivered / 7e-9, rel=2e-3)]
    assert figure(found, "gs_sets_max") == [1]


def test_skipping_run_that_ends_after_its_third_burst_start():
    # the run stops two cycles into the burst of period 7, before the next ramp reset
    wave = skipping_wave(cycles=16 * 7 + 2.3)
    start, stop, _ = rectifier.pwm_window(wave)
    assert (start / CYCLE_S, stop / CYCLE_S) == (pytest.approx(32.3, abs=0.01), pytest.approx(112.3, abs=0.01))
    delivered = 0.09 * (stop - start)
    found = rectifier.figures(wave)
    assert figure(found, "pce_pct") == [pytest.approx(100 * delivered / 5e-9, rel=2e-3)]


def test_skipping_with_too_few_bursts_fails():
    wave = skipping_wave(burst_periods=(2, 7), burst_joules=(1e-9, 1e-9))
    with pytest.raises(MeasurementError, match="burst starts"):
        rectifier.pwm_window(wave)


def test_gs_chatter_is_the_worst_interval_in_either_order():
    for chatter_period in (6, 7):
        wave = rectifier_wave()
        cycle = wave["time"] / CYCLE_S
        first, second = 16 * chatter_period + 4, 16 * (13 - chatter_period) + 4
        for begin, count in ((first, 3), (second, 2)):
            for pulse in range(count):
                wave["gs"][(cycle >= begin + 2 * pulse) & (cycle < begin + 2 * pulse + 1)] = 1.8
        assert figure(rectifier.figures(wave), "gs_sets_max") == [3]


def test_window_openings_count_each_window_apart():
    wave = rectifier_wave()
    cycle = wave["time"] / CYCLE_S
    wave["win_on1"] = np.where(cycle.astype(int) % 2 == 0, wave["win_on1"], 0.0)
    wave["win_off2"] = np.zeros_like(cycle)
    assert figure(rectifier.figures(wave), "window_openings") == [16, 32, 32, 0]


def test_control_current_adds_the_logic_supply():
    found = rectifier.figures(rectifier_wave())
    assert figure(found, "icontrol_ua") == [pytest.approx(305.0)]


def test_vcr_uses_the_peak_of_the_differential_input():
    wave = rectifier_wave()
    wave["ac2"] = np.zeros_like(wave["time"])
    wave["ac1"] = 2.0 * np.sin(2 * np.pi * wave["time"] / CYCLE_S)
    start, stop, _ = rectifier.pwm_window(wave)
    assert rectifier.conversion_ratio(wave, start, stop) == pytest.approx(90.0, rel=1e-3)


def build_testmode_wave(errors_mv=(1.0, -2.0, 3.0, -4.0), kick_mv=0.0):
    time = grid(170)
    frozen, step = 100 * CYCLE_S, 16 * CYCLE_S
    held = {"vc_on1": 0.4, "vc_off1": 0.9, "vc_on2": 0.5, "vc_off2": 0.8}
    wave = {"time": time, "vo": 1.8 + 0.1 * np.sin(time * 1e6)}
    wave["freeze"] = np.where(time >= frozen, 1.2, 0.0)
    code = np.clip(((time - frozen) // step).astype(int), 0, 3) * (time >= frozen)
    wave["sel0"] = np.where(code % 2 == 1, 1.2, 0.0)
    wave["sel1"] = np.where(code >= 2, 1.2, 0.0)
    read = np.zeros_like(time)
    for channel, (name, value) in enumerate(held.items()):
        wave[name] = np.full_like(time, value) + np.where(time > frozen + 10e-9, kick_mv * 1e-3, 0.0)
        read = np.where(code == channel, value + errors_mv[channel] * 1e-3, read)
    wave["read_out"] = np.where(time >= frozen, read, 0.0)
    return wave


def test_readout_errors_in_step_order():
    found = testmode.figures(build_testmode_wave())
    assert figure(found, "readout_error_mv") == pytest.approx([1.0, -2.0, 3.0, -4.0], abs=1e-6)
    assert figure(found, "vo_max_v") == [pytest.approx(1.9, abs=1e-3)]


def test_readout_reference_is_taken_before_the_kick():
    found = testmode.figures(build_testmode_wave(errors_mv=(0, 0, 0, 0), kick_mv=7.0))
    # the readout follows the kicked capacitor but the reference is the voltage held at FREEZE
    wave = build_testmode_wave(errors_mv=(7, 7, 7, 7), kick_mv=7.0)
    assert figure(testmode.figures(wave), "readout_error_mv") == pytest.approx([7.0] * 4, abs=1e-6)
    assert figure(found, "readout_error_mv") == pytest.approx([0.0] * 4, abs=1e-6)


def test_testmode_without_steps_fails():
    wave = build_testmode_wave()
    wave["sel1"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="never steps"):
        testmode.figures(wave)


def test_missing_waveform_file_fails(tmp_path, capsys):
    assert rectifier.main([str(tmp_path / "absent.txt")]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_waveform_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.txt"
    path.write_text("time vo\n0 1.8\n1e-9 nan-ish\n2e-9 1.8\n")
    assert testmode.main([str(path)]) == 1
    assert "unreadable sample" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "short.txt", {"time": np.arange(3.0), "vo": np.ones(3)})
    with pytest.raises(MeasurementError, match="no column"):
        read_table(path, rectifier.COLUMNS)


def test_rectifier_reads_a_written_table(tmp_path, capsys):
    wave = rectifier_wave()
    columns = {"time": wave["time"], **{name: wave[name] for name in rectifier.COLUMNS}}
    assert rectifier.main([str(write_table(tmp_path / "rectifier.txt", columns))]) == 0
    assert "pce_pct = 90" in capsys.readouterr().out


def startup_wave(stu_at=20e-6, gate_at=(21e-6, 21.5e-6)):
    """V_O ramps from 0 to 1.8 V over 40 us; STU follows V_O from stu_at; each PMOS gate pulses low every cycle from its start."""
    time = np.arange(0.0, 60e-6, 2e-9)
    vo = np.minimum(1.8, time * 1.8 / 40e-6)
    wave = {"time": time, "vo": vo, "stu": np.where(time >= stu_at, vo, 0.0),
            "gs": np.zeros_like(time), "vref": np.minimum(1.2, vo), "rst_n": np.zeros_like(time)}
    phase = (time / CYCLE_S) % 1.0
    for name, start in zip(("gp1", "gp2"), gate_at):
        wave[name] = np.where((time >= start) & (phase > 0.2) & (phase < 0.4), 0.0, vo)
    return wave


def test_startup_figures_known_answer():
    found = dict(startup.figures(startup_wave()))
    assert found["stu_us"] == pytest.approx(20.0, abs=0.01)
    assert found["vo_at_stu_v"] == pytest.approx(0.9, abs=0.01)
    assert found["first_gp1_us"] == pytest.approx(21.0, abs=CYCLE_S * 1e6)
    assert found["first_gp2_us"] == pytest.approx(21.5, abs=CYCLE_S * 1e6)
    assert found["first_gp1_us"] < found["first_gp2_us"]
    assert found["window_us"] == pytest.approx(38.8, abs=0.01)
    assert found["vo_end_v"] == pytest.approx(1.8)


def test_startup_ignores_blips_near_zero():
    wave = startup_wave()
    early = wave["time"] < 0.1e-6
    wave["stu"] = np.where(early, wave["vo"], wave["stu"])
    wave["gp1"] = np.where(early, 0.0, wave["gp1"])
    found = dict(startup.figures(wave))
    assert found["stu_us"] == pytest.approx(20.0, abs=0.01)
    assert found["first_gp1_us"] == pytest.approx(21.0, abs=CYCLE_S * 1e6)


def test_startup_fails_without_stu_or_switching(tmp_path):
    with pytest.raises(MeasurementError, match="STU"):
        startup.figures(startup_wave(stu_at=1.0))
    with pytest.raises(MeasurementError, match="GP2"):
        startup.figures(startup_wave(gate_at=(21e-6, 1.0)))
    garbled = tmp_path / "startup_zero.txt"
    garbled.write_text("time vo gp1\n0 0 x\n1 1 1\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, startup.COLUMNS)
