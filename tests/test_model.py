import numpy as np
import pytest

from measure import decks, model, model_check
from measure.waveforms import CYCLE_S, MeasurementError

HALF = 0.5 * CYCLE_S


def test_type2_fit_finds_gain_zero_and_pole():
    frequency = np.geomspace(1e3, 1e6, 61)
    response = model.type2_response(frequency, 2.4, 7.5e3, 190e3)
    gain, zero_hz, pole_hz, misfit = model.fit_type2(frequency, response)
    assert gain == pytest.approx(2.4, rel=0.01)
    assert zero_hz == pytest.approx(7.5e3, rel=0.01)
    assert pole_hz == pytest.approx(190e3, rel=0.01)
    assert misfit < 0.01


def test_type2_fit_refuses_a_non_inverting_response():
    frequency = np.geomspace(1e3, 1e6, 61)
    with pytest.raises(MeasurementError):
        model.fit_type2(frequency, -model.type2_response(frequency, 2.4, 7.5e3, 190e3))


def test_type2_fit_refuses_a_garbled_response():
    frequency = np.geomspace(1e3, 1e6, 61)
    response = model.type2_response(frequency, 2.4, 7.5e3, 190e3)
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_type2(frequency, response)


def integrator_with_pole(frequency, crossover_hz, pole_hz):
    s = 2j * np.pi * frequency
    return 2 * np.pi * crossover_hz * np.sqrt(1 + (crossover_hz / pole_hz) ** 2) / s / (1 + s / (2 * np.pi * pole_hz))


def test_crossover_and_margin_of_a_known_loop():
    # unity gain at 30 kHz with a pole at 30 kHz leaves 45 degrees
    frequency = np.geomspace(5e3, 160e3, 6)
    found, margin = model.crossover(frequency, integrator_with_pole(frequency, 30e3, 30e3))
    assert found == pytest.approx(30e3, rel=0.05)
    assert margin == pytest.approx(45.0, abs=2.0)


def test_crossover_needs_a_crossing():
    frequency = np.geomspace(5e3, 160e3, 6)
    with pytest.raises(MeasurementError):
        model.crossover(frequency, integrator_with_pole(frequency, 1e6, 1e7))


def test_loop_response_reads_gain_and_phase():
    time = np.arange(0, model.SETTLE_CYCLES * CYCLE_S + 2e-3, HALF)
    frequency = 10e3
    sensed = 1.8 + 1e-3 * np.sin(2 * np.pi * frequency * time)
    # V_O = -T times the sensed error, with T = 0.5 at -120 degrees
    vo = 1.8 - 0.5e-3 * np.sin(2 * np.pi * frequency * time - np.radians(120))
    response = model.loop_response({"time": time, "vo": vo, "injection": sensed - vo}, frequency)
    assert abs(response) == pytest.approx(0.5, rel=0.01)
    assert np.degrees(np.angle(response)) == pytest.approx(-120, abs=1)


def test_lower_margin_is_picked_in_either_order():
    for margins in ({50: (30e3, 62.0), 500: (20e3, 51.0)}, {50: (30e3, 51.0), 500: (20e3, 62.0)}):
        found = dict(model.loop_figures(margins))
        assert found["pwm_pm_deg"] == 51.0


def test_step_response_dip_and_recovery():
    time = np.arange(0, 6000 * CYCLE_S, HALF)
    change = 3000
    after = np.clip(time - change * CYCLE_S, 0, None)
    vo = 1.8 - 0.04 * (time >= change * CYCLE_S) * np.exp(-after / 20e-6)
    dip, recovery = model.step_response({"time": time, "vo": vo}, change)
    assert dip == pytest.approx(40, rel=0.02)
    # the 64-cycle mean leaves the 5 mV band about 20 us x ln(8) plus part of its window after the change
    assert 40 < recovery < 55


def test_step_response_needs_a_settled_end():
    time = np.arange(0, 3300 * CYCLE_S, HALF)
    vo = 1.8 - 0.04 * (time >= 3000 * CYCLE_S)
    vo = vo - 1e3 * np.clip(time - 3000 * CYCLE_S, 0, None)
    with pytest.raises(MeasurementError):
        model.step_response({"time": time, "vo": vo}, 3000)


def charge_figures():
    found = {}
    for name in ("low", "high"):
        for index in (1, 2, 3):
            found[f"q_{name}{index}"] = 4 * 7e-9
            found[f"e_{name}{index}"] = 4 * 14e-9
        found[f"e_shunt_{name}"] = 4 * 1e-10
    return found


def test_charge_rows_per_cycle():
    rows, shunt = model.charge_rows(charge_figures())
    assert len(rows) == 6
    assert rows[0] == (0.1, 1.6, pytest.approx(7e-9), pytest.approx(14e-9))
    assert shunt[1] == (0.2, pytest.approx(1e-10))


def test_charge_rows_fail_on_a_missing_or_negative_figure():
    found = charge_figures()
    del found["q_high2"]
    with pytest.raises(MeasurementError):
        model.charge_rows(found)
    found = charge_figures()
    found["e_low3"] = -1.0
    with pytest.raises(MeasurementError):
        model.charge_rows(found)


def model_table(periods=12, burst=4, power_in=0.02, current=0.01):
    """Half-cycle rows of a model run: RAMP_RST every 16 cycles, 1X for the first `burst` cycles of each."""
    half_cycles = np.arange(periods * 32)
    cycle = half_cycles // 2
    onex = (cycle % 16) < burst
    return {"time": half_cycles * HALF, "vo": np.full(len(cycle), 1.8), "iload": np.full(len(cycle), current),
            "pin": np.where(onex, 4 * power_in, 0.0), "gs": (~onex).astype(float),
            "ramp_rst": ((cycle % 16) == 15).astype(float)}


def test_model_pce_over_whole_periods():
    # 1X a quarter of the time at 80 mW, so 20 mW in and 18 mW out
    pce, start, stop = model_check.window_efficiency(model_check.model_wave(model_table()))
    assert pce == pytest.approx(90.0, rel=1e-3)
    assert (stop - start) / CYCLE_S == pytest.approx(32, abs=0.6)


def test_model_pce_fails_without_periods():
    table = model_table(periods=2)
    with pytest.raises(MeasurementError):
        model_check.window_efficiency(model_check.model_wave(table))


def test_cpu_time_from_the_log():
    assert model_check.cpu_minutes("Total analysis time (seconds) = 900\n") == pytest.approx(15.0)
    with pytest.raises(MeasurementError):
        model_check.cpu_minutes("no statistics here\n")


def test_deck_expansion(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "ip" / "ramp.spice").write_text(".subckt ramp A B\n.ends\n")
    (tmp_path / "benches" / "part.inc").write_text("r1 a 0 {rload}\n")
    deck = tmp_path / "benches" / "bench.sp"
    deck.write_text("title\n.include ../ip/ramp.spice\n.include part.inc\n.param rload=50 cycles=136\n")
    lines = decks.expand(deck, {"ramp"}, {"rload": 200})
    assert lines == ["title", "r1 a 0 {rload}", ".param rload=200 cycles=136"]


def test_log_figures_take_the_number_after_the_name():
    found = decks.figures("q_low1              =  2.24e-08 from=  4.1e-06 to=  4.7e-06\nvo_set_v = 1.79\nnoise\n")
    assert found == {"q_low1": pytest.approx(2.24e-8), "vo_set_v": pytest.approx(1.79)}
