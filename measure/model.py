"""The model bench: block parameters from the netlist at this corner, then the averaged model in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import decks
from measure.waveforms import CYCLE_S, MeasurementError, read_table

MODEL_SOURCES = ("rtl/mode_controller.sv", "model/tiarect_model.sv", "model/model_bench.sv")
MODEL_COLUMNS = ("vo", "iload", "pin", "gs", "ramp_rst", "ea", "injection")
CHARGE_CYCLES = 4
CHARGE_GRID = (("low", 0.1), ("high", 0.2))
FIT_BAND_HZ = (1e3, 2e5)
INJECTION_HZ = tuple(5e3 * 2 ** (step / 2) for step in range(11))
INJECTION_V = 10e-3
INJECTION_PERIODS = 32
SETTLE_CYCLES = 3000
AVERAGE_CYCLES = 64
RECOVERY_BAND_V = 5e-3


# type-II fit

def type2_response(frequency, gain, zero_hz, pole_hz):
    """EA over V_O of an inverting type-II compensator: -gain (1 + wz/s) / (1 + s/wp)."""
    s = 2j * np.pi * np.asarray(frequency)
    return -gain * (1 + 2 * np.pi * zero_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def fit_type2(frequency, response):
    """Gain, zero and pole that best fit a measured compensator response on a log grid.

    For each zero and pole the gain follows by least squares, and the pair with the smallest
    relative error wins. The grid steps by 0.5 %, finer than the bench's own accuracy.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 6 or not np.all(np.isfinite(response)):
        raise MeasurementError("the compensator response is too short or not finite")
    grid = np.geomspace(frequency[0], frequency[-1], 1400)
    weight = 1.0 / np.abs(response[:, None]) ** 2
    best = None
    for zero_hz in grid:
        shapes = type2_response(frequency[:, None], 1.0, zero_hz, grid[None, :])
        gain = np.real(np.sum(np.conj(shapes) * response[:, None] * weight, axis=0) / np.sum(np.abs(shapes) ** 2 * weight, axis=0))
        error = np.sum(np.abs(gain * shapes / response[:, None] - 1) ** 2, axis=0)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], gain[index], zero_hz, grid[index])
    error, gain, zero_hz, pole_hz = best
    if gain <= 0 or zero_hz >= pole_hz:
        raise MeasurementError(f"the compensator fit is not a type-II shape (gain {gain:.3g}, zero {zero_hz:.3g} Hz, pole {pole_hz:.3g} Hz)")
    return float(gain), float(zero_hz), float(pole_hz), float(np.sqrt(error / len(frequency)))


# block benches

def charge_rows(found):
    """Table rows (k, V_O, charge, input energy) per carrier cycle, and the 0X energy per cycle."""
    rows, shunt = [], []
    for name, coupling in CHARGE_GRID:
        for index, vo in enumerate((1.6, 1.8, 2.0), start=1):
            charge, energy = (value / CHARGE_CYCLES for value in
                              needed(found, [f"q_{name}{index}", f"e_{name}{index}"], "model_charge"))
            if charge <= 0 or energy <= 0:
                raise MeasurementError(f"no charge or energy at k = {coupling}, V_O = {vo} V")
            rows.append((coupling, vo, charge, energy))
        energy, = needed(found, [f"e_shunt_{name}"], "model_charge")
        if energy <= 0:
            raise MeasurementError(f"no 0X input energy at k = {coupling}")
        shunt.append((coupling, energy / CHARGE_CYCLES))
    return rows, shunt


def needed(found, names, bench):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{bench}: no {', '.join(missing)}")
    return [found[name] for name in names]


def block_parameters(workdir):
    """Parameters of the model, every one measured through the netlist at this corner."""
    charge = decks.figures(decks.run("benches/model_charge.sp", workdir))
    rows, shunt = charge_rows(charge)
    drive, = needed(charge, ["q_drive"], "model_charge")

    ramp = decks.figures(decks.run("benches/model_pwm.sp", workdir))
    pedestal, clamp, slope, delay = needed(ramp, ["pedestal_v", "ramp_clamp_v", "ramp_slope_v_per_s", "pwm_delay_s"],
                                           "model_pwm")

    network = decks.figures(decks.run("benches/model_ea.sp", workdir))
    vo_set, top, floor = needed(network, ["vo_set_v", "ea_top_v", "ea_floor_v"], "model_ea")
    table = read_table(Path(workdir) / "model_ea.txt", ("gain_re", "gain_im"))
    band = (table["time"] >= FIT_BAND_HZ[0]) & (table["time"] <= FIT_BAND_HZ[1])
    gain, zero_hz, pole_hz, misfit = fit_type2(table["time"][band], table["gain_re"][band] + 1j * table["gain_im"][band])

    control = decks.figures(decks.run("benches/model_control.sp", workdir))
    awake, asleep = needed(control, ["control_awake_a", "control_asleep_a"], "model_control")

    settings = {"pedestal_v": pedestal, "ramp_clamp_v": clamp, "ramp_slope_v_per_s": slope, "pwm_delay_s": delay,
                "ea_gain": gain, "ea_zero_hz": zero_hz, "ea_pole_hz": pole_hz, "ea_floor_v": floor, "ea_top_v": top,
                "vo_set_v": vo_set, "control_awake_a": awake, "control_asleep_a": asleep,
                "drive_charge_c": drive / CHARGE_CYCLES}
    return settings, rows, shunt, misfit


def write_parameters(path, settings, rows, shunt):
    lines = [f"{name} {value:.9g}" for name, value in settings.items()]
    lines += [f"table {k:g} {vo:g} {charge:.9g} {energy:.9g}" for k, vo, charge, energy in rows]
    lines += [f"shunt {k:g} {energy:.9g}" for k, energy in shunt]
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def build_model(workdir):
    image = Path(workdir) / "model.vvp"
    sources = [str(decks.ROOT / source) for source in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_bench", "-o", str(image)] + sources, check=True)
    return image


def run_model(image, parameters, output, **settings):
    arguments = [f"+model_params={parameters}", f"+out={output}"] + [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {output} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_table(output, MODEL_COLUMNS)


def fourier(time, value, frequency):
    return 2.0 * np.mean(value * np.exp(-2j * np.pi * frequency * time))


def loop_response(wave, frequency):
    """Loop gain T = -V_O / sensed at one injected frequency, over whole injection periods after the settling."""
    time = wave["time"]
    start = SETTLE_CYCLES * CYCLE_S
    periods = np.floor((time[-1] - start) * frequency)
    if periods < 4:
        raise MeasurementError(f"fewer than 4 injection periods at {frequency:g} Hz")
    inside = (time >= start) & (time < start + periods / frequency)
    vo = wave["vo"][inside]
    sensed = vo + wave["injection"][inside]
    return -fourier(time[inside], vo - np.mean(vo), frequency) / fourier(time[inside], sensed - np.mean(sensed), frequency)


def crossover(frequencies, responses):
    """Crossover frequency and phase margin, interpolated in log frequency between the two points around |T| = 1."""
    magnitude = np.log(np.abs(responses))
    phase = np.unwrap(np.angle(responses))
    for index in range(len(frequencies) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            logf = np.log(frequencies[index]) + share * (np.log(frequencies[index + 1]) - np.log(frequencies[index]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            margin = 180.0 + np.degrees(angle)
            return float(np.exp(logf)), float((margin + 180.0) % 360.0 - 180.0)
    raise MeasurementError(f"|T| does not cross 1 between {frequencies[0]:g} and {frequencies[-1]:g} Hz")


def phase_margin(image, parameters, workdir, rload):
    responses = []
    for frequency in INJECTION_HZ:
        cycles = SETTLE_CYCLES + int(np.ceil(INJECTION_PERIODS / (frequency * CYCLE_S)))
        wave = run_model(image, parameters, Path(workdir) / f"loop_{rload}_{frequency:g}.txt", rload=rload,
                         cycles=cycles, inject_hz=frequency, inject_v=INJECTION_V)
        responses.append(loop_response(wave, frequency))
    return crossover(np.array(INJECTION_HZ), np.array(responses))


def loop_figures(crossings):
    """Crossover and margin at each load, then pwm_pm_deg as the lower margin."""
    found = []
    for rload, (frequency, margin) in crossings.items():
        found += [(f"crossover_{rload}_khz", frequency / 1e3), (f"pm_{rload}_deg", margin)]
    found.append(("pwm_pm_deg", min(margin for _, margin in crossings.values())))
    return found


def moving_mean(value, samples):
    kernel = np.ones(samples) / samples
    return np.convolve(value, kernel, mode="valid")


def step_response(wave, change_cycle):
    """V_O dip in mV below its mean before the change, and recovery in us.

    Recovery ends when the 64-cycle mean of V_O last leaves a 5 mV band about its mean over the last
    64 cycles of the run; the mean hides the PWM ripple and the skipped periods.
    """
    time, vo = wave["time"], wave["vo"]
    change = change_cycle * CYCLE_S
    samples = 2 * AVERAGE_CYCLES
    before = vo[(time < change) & (time >= change - AVERAGE_CYCLES * CYCLE_S)]
    after = time >= change
    if len(before) < samples // 2 or np.sum(after) < 4 * samples:
        raise MeasurementError("the run is too short around the change")
    average = moving_mean(vo[after], samples)
    final = average[-1]
    outside = np.nonzero(np.abs(average - final) > RECOVERY_BAND_V)[0]
    ends = time[after][samples - 1:]
    recovered = ends[outside[-1] + 1] if len(outside) else ends[0]
    if len(outside) and outside[-1] + 1 >= len(average) - samples:
        raise MeasurementError("V_O has not settled by the end of the run")
    return 1e3 * (np.mean(before) - np.min(vo[after])), 1e6 * (recovered - change)


def model_figures(workdir):
    workdir = Path(workdir)
    settings, rows, shunt, misfit = block_parameters(workdir)
    parameters = workdir / "model_params.txt"
    write_parameters(parameters, settings, rows, shunt)
    image = build_model(workdir)
    found = [("ea_gain", settings["ea_gain"]), ("ea_zero_khz", settings["ea_zero_hz"] / 1e3),
             ("ea_pole_khz", settings["ea_pole_hz"] / 1e3), ("ea_fit_error_pct", 100 * misfit),
             ("ramp_slope_v_per_us", settings["ramp_slope_v_per_s"] / 1e6), ("pwm_delay_ns", settings["pwm_delay_s"] * 1e9),
             ("charge_1x_nc", [row[2] for row in rows if row[0] == 0.2 and row[1] == 1.8][0] * 1e9)]
    found += loop_figures({rload: phase_margin(image, parameters, workdir, rload) for rload in (50, 500)})

    change = SETTLE_CYCLES
    wave = run_model(image, parameters, workdir / "load_step.txt", rload=500, rload_after=50, change_cycle=change,
                     cycles=change + 1500)
    dip, recovery = step_response(wave, change)
    found += [("load_step_dip_mv", dip), ("load_step_recovery_us", recovery)]
    # At 500 ohm the loop skips periods and the burst ripple hides the response, and at 50 ohm
    # k = 0.1 leaves the bridge at its limit, so the link drop is run at 100 ohm.
    wave = run_model(image, parameters, workdir / "link_drop.txt", rload=100, coupling=0.2, coupling_after=0.1,
                     change_cycle=change, cycles=change + 1500)
    dip, recovery = step_response(wave, change)
    found += [("k_drop_dip_mv", dip), ("k_drop_recovery_us", recovery)]
    return found


def main(arguments):
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = model_figures(workdir)
    except (MeasurementError, decks.SimulationError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("figures of the real-number model, parameters from block benches at this corner")
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
