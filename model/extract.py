# BISQ model extraction from the whole-circuit runs

import math

import numpy as np

from model import fit
from model.fit import FitError

CENTRE = 900e6
R_SOURCE = 200.0
C_COUPLING = 100e-12
R_LOAD = 100.0
R_LOAD_SECOND = 200.0
C_LOAD = 0.5e-12

# soundness bounds of the fits
GM_SPREAD = 0.01          # input transconductance between Q codes, relative
FREQUENCY_RESIDUAL = 0.01 # transconductance fit over 880 to 920 MHz, relative to the coil admittance
LINE_RESIDUAL = 0.1       # conductance and capacitance lines, in units of one code
BUFFER_RESIDUAL_DB = 0.2  # buffer gain at the second load
MILLER_RESIDUAL = 0.02    # pin admittance against the tank's swing, relative
# The 25 ps trapezoidal step pulls the resonance by about 1.5 MHz, which moves the
# small-tone gain by a few tenths of a dB from AC; the drops are taken against the tone.
TONE_AC_DB = 0.5          # small-tone transient gain against AC gain
VSAT_RESIDUAL_DB = 0.3    # gain drop of the tanh fit at the two tones
NOISE_RESIDUAL = 0.05     # tank noise line, relative to its value at the trimmed code


def fit_small_signal(folder, q_codes, q_trim, f_trim, f_other, coil, instances, say=lambda text: None):
    resistance, inductance = coil
    g_coil, _ = fit.parallel_coil(CENTRE, resistance, inductance)
    omega = 2 * math.pi * CENTRE
    runs = {}
    for q_code in q_codes:
        freq, vectors = fit.read_wrdata(folder / f"ac_q{q_code}.txt")
        tank_gain = vectors["tank_d"] / vectors["vin_d"]
        gm, c_feed, residual = fit.fit_transconductance(freq, tank_gain, resistance, inductance)
        runs[q_code] = {"freq": freq, "vectors": vectors, "gm": gm - 1j * omega * c_feed, "c_feed": c_feed,
                        "residual": residual}
        say(f"q {q_code}: gm_in {gm * 1e3:.4f} mS, feedforward {c_feed * 1e15:.2f} fF, fit residual {residual:.2e}")

    # transconductance at 900 MHz, the same at every code
    gms = np.array([runs[q]["gm"] for q in q_codes])
    gm_in = complex(gms.mean())
    c_forward = float(np.mean([runs[q]["c_feed"] for q in q_codes]))
    spread = float(np.max(np.abs(gms - gm_in)) / abs(gm_in))
    worst_residual = max(runs[q]["residual"] for q in q_codes)
    if spread > GM_SPREAD:
        raise FitError(f"gm_in differs by {spread:.3%} between Q codes (bound {GM_SPREAD:.0%})")
    if worst_residual > FREQUENCY_RESIDUAL:
        raise FitError(f"transconductance fit residual {worst_residual:.2e} (bound {FREQUENCY_RESIDUAL})")

    # each pin's admittance against the tank's swing gives the gate-drain capacitance
    pin_admittances = []
    tank_gains = []
    for q_code in q_codes:
        freq, vectors = runs[q_code]["freq"], runs[q_code]["vectors"]
        g_pin, c_pin = fit.input_admittance(CENTRE, fit.at_frequency(freq, vectors["v(src)"], CENTRE),
                                            fit.at_frequency(freq, vectors["vin_d"], CENTRE),
                                            R_SOURCE, C_COUPLING)
        pin_admittances.append(g_pin + 1j * omega * c_pin)
        tank_gains.append(fit.at_frequency(freq, vectors["tank_d"] / vectors["vin_d"], CENTRE))
    g_in, c_in, c_gd, miller_residual = fit.fit_miller(CENTRE, tank_gains, pin_admittances)
    if g_in < 0 or c_in < 0 or c_gd < 0:
        raise FitError(f"input admittance of the wrong sign: {g_in * 1e3:.4f} mS, {c_in * 1e15:.2f} fF, "
                       f"gate-drain {c_gd * 1e15:.2f} fF")
    if miller_residual > MILLER_RESIDUAL:
        raise FitError(f"pin admittance misses a code by {miller_residual:.3f} of itself")
    # the rest of the feedforward is the transconductance's own delay
    c_feed = c_forward - c_gd / 2

    # admittance at 900 MHz against Q code
    conductance = []
    capacitance = []
    for q_code in q_codes:
        freq, vectors = runs[q_code]["freq"], runs[q_code]["vectors"]
        gain = fit.at_frequency(freq, vectors["tank_d"] / vectors["vin_d"], CENTRE)
        rest = fit.tank_admittance(gm_in, gain, CENTRE, resistance, inductance)
        conductance.append(rest.real)
        capacitance.append(rest.imag / omega)
    g_slope, g_intercept, g_residual = fit.fit_line(q_codes, conductance)
    c_slope, c_intercept, c_residual = fit.fit_line(q_codes, capacitance)
    g_unit = -g_slope
    c_unit = c_slope
    if g_unit <= 0:
        raise FitError(f"unit conductance of the wrong sign: {g_unit * 1e6:.3f} uS, the array damps the tank")
    if g_residual > LINE_RESIDUAL * g_unit:
        raise FitError(f"conductance line misses a code by {g_residual * 1e6:.3f} uS "
                       f"(bound {LINE_RESIDUAL} of a unit)")
    if c_residual > LINE_RESIDUAL * abs(c_unit) + 1e-18:
        raise FitError(f"capacitance line misses a code by {c_residual * 1e15:.4f} fF "
                       f"(bound {LINE_RESIDUAL} of a unit)")
    # The loss beside the coil's own is a line's intercept at code 0, and may fall a little
    # below zero; the tank's whole loss may not.
    g_loss = g_intercept
    if g_coil + g_loss <= 0:
        raise FitError(f"tank loss {(g_coil + g_loss) * 1e3:.4f} mS at code 0 is not positive")
    if g_coil + g_loss - q_trim * g_unit <= 0:
        raise FitError("the fitted tank grows at the trimmed code")

    # capacitance step from the neighbouring frequency code
    freq, vectors = fit.read_wrdata(folder / "ac_f.txt")
    gain = fit.at_frequency(freq, vectors["tank_d"] / vectors["vin_d"], CENTRE)
    c_other = fit.tank_admittance(gm_in, gain, CENTRE, resistance, inductance).imag / omega
    c_trim = c_intercept + q_trim * c_unit
    c_step = (c_other - c_trim) / (f_other - f_trim)
    if c_step <= 0:
        raise FitError(f"bank step {c_step * 1e15:.3f} fF is not positive")
    # the model adds the gate-drain loading to the tank itself
    c_zero = c_intercept - f_trim * c_step - c_gd / 2
    if c_zero <= 0:
        raise FitError(f"fixed tank capacitance {c_zero * 1e12:.4f} pF is not positive")

    # buffer from two loads, input from the source current
    trimmed = runs[q_trim]["vectors"]
    freq = runs[q_trim]["freq"]
    _, loaded = fit.read_wrdata(folder / "ac_load.txt")
    buffer_first = fit.at_frequency(freq, trimmed["out_d"] / trimmed["tank_d"], CENTRE)
    buffer_second = fit.at_frequency(freq, loaded["out_d"] / loaded["tank_d"], CENTRE)
    gm_buffer, g_out, c_out, buffer_residual = fit.fit_buffer(
        CENTRE, buffer_first, buffer_second, R_LOAD, R_LOAD_SECOND, C_LOAD)
    if g_out <= 0:
        raise FitError(f"buffer output conductance {g_out * 1e3:.3f} mS is not positive")
    if buffer_residual > BUFFER_RESIDUAL_DB:
        raise FitError(f"buffer fit misses the second load by {buffer_residual:.3f} dB")

    # noise referred to a current into the tank, through the model's own transimpedance
    parameters = {
        "q_code": q_trim, "f_code": f_trim, "g_in": g_in, "c_in": c_in,
        "gm_in": gm_in.real, "c_feed": c_feed, "c_gd": c_gd,
        "l_tank": inductance, "r_coil": resistance, "c_zero": c_zero, "c_step": c_step, "g_loss": g_loss,
        "g_unit": g_unit, "c_unit": c_unit, "v_sat": 1.0,
        "gm_buffer": gm_buffer, "g_out": g_out, "c_out": c_out,
    }
    input_power = []
    tank_power = []
    for q_code in q_codes:
        names, rows = read_noise(folder / f"noise_q{q_code}.txt")
        total = rows["onoise_spectrum"] ** 2
        devices = fit.device_noise(names, [rows[name] for name in names])
        share = fit.split_noise(devices, total, instances)
        current = total / abs(noise_transimpedance(dict(parameters, q_code=q_code))) ** 2
        input_power.append(share * current)
        tank_power.append((1 - share) * current)
        say(f"q {q_code}: tank-referred noise {current:.4e} A^2/Hz, input share {share:.3f}")
    noise_input = input_power[q_codes.index(q_trim)]
    unit_slope, tank_intercept, noise_residual = fit.fit_line(q_codes, tank_power)
    if noise_input <= 0 or unit_slope < 0 or tank_intercept < 0:
        raise FitError(f"noise fit of the wrong sign: input {noise_input:.3e}, tank {tank_intercept:.3e}, "
                       f"unit {unit_slope:.3e} A^2/Hz")
    if noise_residual > NOISE_RESIDUAL * tank_power[q_codes.index(q_trim)]:
        raise FitError(f"tank noise line misses a code by {noise_residual:.3e} A^2/Hz")

    parameters.update(noise_input=noise_input, noise_tank=tank_intercept, noise_unit=unit_slope)
    checks = {"gm_spread": spread, "frequency_residual": worst_residual,
              "g_line_residual_us": g_residual * 1e6, "c_line_residual_ff": c_residual * 1e15,
              "buffer_residual_db": buffer_residual, "miller_residual": miller_residual,
              "noise_line_residual": noise_residual}
    centre, bandwidth = fit.peak_and_bandwidth(freq, trimmed["out_d"] / trimmed["vin_d"])
    transistor = {"gain_db": 20 * math.log10(abs(fit.at_frequency(freq, trimmed["out_d"] / trimmed["vin_d"],
                                                                   CENTRE))),
                  "centre": centre, "bandwidth": bandwidth,
                  "onoise_trim": float(read_noise(folder / f"noise_q{q_trim}.txt")[1]["onoise_spectrum"]),
                  "inoise_trim": float(read_noise(folder / f"noise_q{q_trim}.txt")[1]["inoise_spectrum"])}
    return parameters, checks, transistor


def read_noise(path):
    """Names and the values at the middle frequency of a noise1 table."""
    # Drop the parts of each device's noise, which the fit never reads, because the kit's
    # nfet_01v8 gives a -nan channel part for a bank switch that is on with no Vds, while
    # ngspice still writes a finite total for that device.
    freq, vectors = fit.read_wrdata(path, unused=fit.NOISE_PARTS)
    middle = fit.at_frequency(freq, np.arange(len(freq)), CENTRE)
    return list(vectors), {name: float(np.real(vectors[name][middle])) for name in vectors}


def source_to_pins(parameters, freq=CENTRE):
    """Pin voltage over source EMF of the model, the gate-drain capacitance seeing the tank's swing."""
    omega = 2 * np.pi * freq
    tank = transconductance(parameters, freq) / small_tank_admittance(parameters, freq)
    pins = (parameters["g_in"] + 1j * omega * (parameters["c_in"] + parameters["c_gd"] * (1 + tank))) / 2
    source = R_SOURCE + 2.0 / (1j * omega * C_COUPLING)
    return 1.0 / (1.0 + source * pins)


def transconductance(parameters, freq=CENTRE):
    """Current into the tank over pin voltage, both differential, with the tank held."""
    return parameters["gm_in"] - 2j * np.pi * freq * (parameters["c_feed"] + parameters["c_gd"] / 2)


def tank_loss(parameters):
    """Loss of the tank at 900 MHz with the array off, coil included."""
    return parameters["g_loss"] + fit.parallel_coil(CENTRE, parameters["r_coil"], parameters["l_tank"])[0]


def small_tank_admittance(parameters, freq=CENTRE):
    omega = 2 * np.pi * freq
    q_code = parameters["q_code"]
    capacitance = parameters["c_zero"] + parameters["f_code"] * parameters["c_step"] + q_code * parameters["c_unit"]
    return (parameters["g_loss"] - q_code * parameters["g_unit"] + 1j * omega * (capacitance + parameters["c_gd"] / 2)
            + fit.coil_admittance(freq, parameters["r_coil"], parameters["l_tank"]))


def buffer_gain(parameters, freq, r_load=R_LOAD, c_load=C_LOAD):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    output = parameters["g_out"] + 2.0 / r_load + 1j * omega * (parameters["c_out"] + c_load)
    return parameters["gm_buffer"] / output


def model_gain(parameters, freq, r_load=R_LOAD, c_load=C_LOAD):
    """Small-signal gain of the model from the pins to a differential load with c_load on each side."""
    tank = transconductance(parameters, freq) / small_tank_admittance(parameters, freq)
    return tank * buffer_gain(parameters, freq, r_load, c_load)


def noise_transimpedance(parameters, freq=CENTRE):
    """Output voltage over a differential current into the model's tank, with the source idle.

    The gate-drain capacitance moves the pins against the source network, and the input
    pair feeds that back, so this is not the signal gain over the transconductance."""
    omega = 2 * np.pi * freq
    source = R_SOURCE + 2.0 / (1j * omega * C_COUPLING)
    pin = parameters["g_in"] + 1j * omega * parameters["c_in"]
    half_gd = 1j * omega * parameters["c_gd"] / 2
    pins_per_tank = -source * half_gd / (1 + source * (pin / 2 + half_gd))
    tank = 1.0 / (small_tank_admittance(parameters, freq) - transconductance(parameters, freq) * pins_per_tank)
    return tank * buffer_gain(parameters, freq)


def predicted_one_db(parameters):
    """Input power at which the fitted tank falls 1 dB, by bisection on the closed form."""
    admittance = small_tank_admittance(parameters)
    array_g = parameters["q_code"] * parameters["g_unit"]
    ratio = abs(source_to_pins(parameters))
    low, high = -80.0, 10.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        drive = abs(transconductance(parameters)) * ratio * fit.emf_amplitude(middle, R_SOURCE)
        if fit.model_drop_db(drive, admittance, array_g, parameters["v_sat"]) < 1.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tone_drops(tone_runs):
    """Gain of the small tone in dB, and each larger tone's gain drop against it."""
    small = tone_runs[0]
    small_db = 20 * math.log10(abs(small["out"] / small["pins"]))
    return small_db, [small_db - 20 * math.log10(abs(run["out"] / run["pins"])) for run in tone_runs[1:]]


def fit_large_signal(parameters, tone_runs, ac_gain_db):
    """V_sat from the gain drops of the large tones against the small one."""
    small_db, drops = tone_drops(tone_runs)
    if abs(small_db - ac_gain_db) > TONE_AC_DB:
        raise FitError(f"small-tone gain {small_db:.3f} dB against {ac_gain_db:.3f} dB by AC")
    drives = [abs(transconductance(parameters)) * abs(run["pins"]) for run in tone_runs[1:]]
    admittance = small_tank_admittance(parameters)
    array_g = parameters["q_code"] * parameters["g_unit"]
    v_sat, residual = fit.fit_vsat(drives, drops, admittance, array_g)
    return v_sat, residual, drops, small_db


# model runs
