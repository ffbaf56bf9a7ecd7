# Tests of the model extraction on runs written from known parameters

import math

import numpy as np
import pytest

from model import extract, fit
from model.fit import FitError

KNOWN = {
    "q_code": 36, "f_code": 8, "g_in": 0.42e-3, "c_in": 0.63e-12, "gm_in": 4.26e-3, "c_feed": 56e-15, "c_gd": 12.7e-15,
    "l_tank": 16e-9, "r_coil": 11.3, "c_zero": 1.44e-12, "c_step": 55e-15, "g_loss": -0.02e-3,
    "g_unit": 28.4e-6, "c_unit": 1.8e-15, "v_sat": 0.85, "gm_buffer": 39.7e-3, "g_out": 46.3e-3,
    "c_out": 0.15e-12, "noise_input": 5.2e-23, "noise_tank": 4.7e-23, "noise_unit": 3.7e-25,
}
CODES = [33, 36, 39]
FREQ = np.linspace(840e6, 960e6, 241)


def solve(parameters, q_code, f_code, emf, current, r_load=100.0, freq=FREQ):
    """Pin and tank voltages of the known circuit, from its two node equations."""
    omega = 2 * np.pi * freq
    source = 200 + 2 / (1j * omega * 100e-12)
    pin = parameters["g_in"] + 1j * omega * parameters["c_in"]
    half_gd = 1j * omega * parameters["c_gd"] / 2
    coil = 1 / (parameters["r_coil"] + 1j * omega * parameters["l_tank"])
    capacitance = parameters["c_zero"] + f_code * parameters["c_step"] + q_code * parameters["c_unit"]
    tank_admittance = coil + parameters["g_loss"] - q_code * parameters["g_unit"] + 1j * omega * capacitance
    pins = np.empty(len(freq), dtype=complex)
    tank = np.empty(len(freq), dtype=complex)
    for i in range(len(freq)):
        forward = parameters["gm_in"] - 1j * omega[i] * parameters["c_feed"] - half_gd[i]
        matrix = np.array([[1 / source[i] + pin[i] / 2 + half_gd[i], half_gd[i]],
                           [-forward, tank_admittance[i] + half_gd[i]]])
        pins[i], tank[i] = np.linalg.solve(matrix, [emf / source[i], current])
    buffer = parameters["gm_buffer"] / (parameters["g_out"] + 2 / r_load + 1j * omega * (parameters["c_out"] + 0.5e-12))
    return pins, tank, tank * buffer


def response(parameters, q_code, f_code, r_load=100.0, freq=FREQ):
    """Source, pin, tank and output voltages for 1 V of source EMF, and the output per tank current."""
    pins, tank, out = solve(parameters, q_code, f_code, 1.0, 0.0, r_load, freq)
    _, _, transimpedance = solve(parameters, q_code, f_code, 0.0, 1.0, r_load, freq)
    return np.ones_like(pins), pins, tank, out, transimpedance


def write_ac(path, vectors):
    names = ["v(src)", "vin_d", "tank_d", "out_d"]
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [[FREQ[i]] + [part for vector in vectors for part in (vector[i].real, vector[i].imag)]
            for i in range(len(FREQ))]
    np.savetxt(path, rows, header=header, comments="")


def write_noise(path, parameters, q_code):
    freq = np.array([899e6, 900e6, 901e6])
    source, pins, _, out, transimpedance = response(parameters, q_code, parameters["f_code"], freq=freq)
    input_power = parameters["noise_input"] * np.abs(transimpedance) ** 2
    tank_power = (parameters["noise_tank"] + q_code * parameters["noise_unit"]) * np.abs(transimpedance) ** 2
    total = np.sqrt(input_power + tank_power)
    columns = {
        "frequency": freq,
        "inoise_spectrum": total / np.abs(out / source),
        "onoise_spectrum": total,
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt": np.sqrt(0.6 * input_power),
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt.id": np.sqrt(0.6 * input_power),
        "onoise_r.xdut.xcore.x110.x0.rbody": np.sqrt(0.4 * input_power),
        "onoise.m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8_lvt": np.sqrt(tank_power),
    }
    header = "frequency " + " ".join(columns)
    rows = np.column_stack([freq] + list(columns.values()))
    np.savetxt(path, rows, header=header, comments="")


def write_runs(folder, parameters):
    for q_code in CODES:
        write_ac(folder / f"ac_q{q_code}.txt", response(parameters, q_code, parameters["f_code"])[:4])
        write_noise(folder / f"noise_q{q_code}.txt", parameters, q_code)
    write_ac(folder / "ac_f.txt", response(parameters, parameters["q_code"], parameters["f_code"] + 1)[:4])
    write_ac(folder / "ac_load.txt", response(parameters, parameters["q_code"], parameters["f_code"], 200.0)[:4])


def test_fit_small_signal_recovers_every_parameter(tmp_path):
    write_runs(tmp_path, KNOWN)
    parameters, checks, transistor = extract.fit_small_signal(
        tmp_path, CODES, 36, 8, 9, (11.3, 16e-9), ["x0", "x3", "x110"])
    for name, value in KNOWN.items():
        if name in ("v_sat", "q_code", "f_code"):
            continue
        assert parameters[name] == pytest.approx(value, rel=1e-4, abs=1e-30), name
    assert parameters["q_code"] == 36 and parameters["f_code"] == 8
    assert checks["gm_spread"] < 1e-6
    gain = response(KNOWN, 36, 8, freq=np.array([900e6]))
    assert transistor["gain_db"] == pytest.approx(20 * math.log10(abs(gain[3][0] / gain[1][0])), abs=1e-6)


def test_fit_small_signal_fails_on_a_damping_array(tmp_path):
    damping = dict(KNOWN, g_unit=-5e-6)
    write_runs(tmp_path, damping)
    with pytest.raises(FitError, match="wrong sign"):
        extract.fit_small_signal(tmp_path, CODES, 36, 8, 9, (11.3, 16e-9), ["x0", "x3", "x110"])


def test_fit_small_signal_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path, KNOWN)
    (tmp_path / "ac_load.txt").unlink()
    with pytest.raises(OSError):
        extract.fit_small_signal(tmp_path, CODES, 36, 8, 9, (11.3, 16e-9), ["x0", "x3", "x110"])


def test_source_to_pins_matches_the_known_circuit():
    _, pins, _, _, _ = response(KNOWN, 36, 8, freq=np.array([880e6, 900e6, 920e6]))
    for index, freq in enumerate((880e6, 900e6, 920e6)):
        assert extract.source_to_pins(KNOWN, freq) == pytest.approx(pins[index], rel=1e-9)


def test_model_gain_matches_the_known_circuit():
    freq = np.array([880e6, 900e6, 920e6])
    _, pins, _, out, _ = response(KNOWN, 36, 8, freq=freq)
    assert np.allclose(extract.model_gain(KNOWN, freq), out / pins, rtol=1e-9)


def tone_runs(parameters, powers, gain=6.0):
    runs = []
    for power in powers:
        pins = fit.emf_amplitude(power, 200) * abs(extract.source_to_pins(parameters))
        drive = abs(extract.transconductance(parameters)) * pins
        drop = fit.model_drop_db(drive, extract.small_tank_admittance(parameters), 36 * parameters["g_unit"],
                                 parameters["v_sat"])
        runs.append({"pins": complex(pins), "out": complex(pins * gain * 10 ** (-drop / 20))})
    return runs


def test_fit_large_signal_recovers_vsat():
    runs = tone_runs(KNOWN, [-60.0, -36.0, -28.0])
    v_sat, residual, drops, small_db = extract.fit_large_signal(dict(KNOWN, v_sat=1.0), runs,
                                                                20 * math.log10(6.0))
    assert v_sat == pytest.approx(KNOWN["v_sat"], rel=2e-3)
    assert residual < 0.01
    assert drops[1] > drops[0] > 0.05


def test_fit_large_signal_fails_when_the_tone_disagrees_with_ac():
    runs = tone_runs(KNOWN, [-60.0, -36.0])
    with pytest.raises(FitError):
        extract.fit_large_signal(KNOWN, runs, 20 * math.log10(6.0) + 1.0)


def test_predicted_one_db_point_drops_one_db():
    power = extract.predicted_one_db(KNOWN)
    run = tone_runs(KNOWN, [power])[0]
    assert 20 * math.log10(6.0 / abs(run["out"] / run["pins"])) == pytest.approx(1.0, abs=1e-4)
    assert extract.predicted_one_db(dict(KNOWN, v_sat=2 * KNOWN["v_sat"])) == pytest.approx(power + 6.02, abs=0.05)


def test_tank_loss_adds_the_coil():
    assert extract.tank_loss(KNOWN) == pytest.approx(KNOWN["g_loss"] + 1.3592e-3, rel=1e-3)
