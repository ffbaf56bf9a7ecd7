# Tests of the model's measurement and fit functions

import math
import pathlib

import numpy as np
import pytest

from model import fit
from model.fit import FitError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


# SPICE numbers and the coil

def test_spice_number_reads_suffixes():
    assert fit.spice_number("8n") == pytest.approx(8e-9)
    assert fit.spice_number("5.65") == pytest.approx(5.65)
    assert fit.spice_number("1meg") == pytest.approx(1e6)
    assert fit.spice_number("2.5k") == pytest.approx(2.5e3)
    assert fit.spice_number("100pF") == pytest.approx(1e-10)


def test_spice_number_rejects_garble():
    with pytest.raises(FitError):
        fit.spice_number("{-mutual}")
    with pytest.raises(FitError):
        fit.spice_number("")


def test_coil_series_adds_both_halves():
    resistance, inductance = fit.coil_series(CASES / "model_coil.spice")
    assert resistance == pytest.approx(4.0)
    assert inductance == pytest.approx(10e-9)


def test_coil_series_of_the_project_coil():
    resistance, inductance = fit.coil_series(ROOT / "spice" / "bisq_coil.spice")
    assert resistance == pytest.approx(11.3)
    assert inductance == pytest.approx(16e-9)


@pytest.mark.parametrize("temp, factor", [(27.0, 1.0), (85.0, 1 + 3.5e-3 * 58), (-40.0, 1 - 3.5e-3 * 67)])
def test_coil_resistance_follows_the_project_coils_coefficient(temp, factor):
    path = ROOT / "spice" / "bisq_coil.spice"
    assert fit.coil_resistance_at(path, 11.3, temp) == pytest.approx(11.3 * factor)


def test_coil_resistance_fails_without_a_coefficient():
    with pytest.raises(FitError):
        fit.coil_resistance_at(CASES / "model_coil.spice", 4.0, 85.0)


def test_coil_series_fails_on_a_missing_part():
    with pytest.raises(FitError):
        fit.coil_series(CASES / "model_coil_open.spice")
    with pytest.raises(FileNotFoundError):
        fit.coil_series(CASES / "no_such_coil.spice")


# wrdata tables

def test_read_wrdata_pairs_complex_columns():
    freq, vectors = fit.read_wrdata(CASES / "model_wrdata.txt")
    assert list(freq) == [880e6, 900e6, 920e6]
    assert vectors["tank_d"][0] == complex(2, -3)
    assert vectors["tank_d"][2] == complex(-1, 2.5)
    assert vectors["v(src)"][1] == complex(1, 0)
    assert not np.iscomplexobj(vectors["level"])
    assert list(vectors["level"]) == [0.5, 0.7, 0.9]


def test_read_wrdata_fails_on_garble(tmp_path):
    with pytest.raises(FitError):
        fit.read_wrdata(CASES / "model_wrdata_garbled.txt")
    with pytest.raises(FitError):
        fit.read_wrdata(CASES / "model_wrdata_short.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(FitError):
        fit.read_wrdata(empty)


def test_read_wrdata_drops_unused_columns_before_the_finite_check(tmp_path):
    table = tmp_path / "noise.txt"
    table.write_text(" frequency onoise.m.x1 onoise.m.x1.id onoise_spectrum\n"
                     " 9.0e8 2.0e-10 -nan 3.0e-9\n 9.1e8 2.5e-10 -nan 3.5e-9\n")
    freq, vectors = fit.read_wrdata(table, unused=fit.NOISE_PARTS)
    print("kept:", sorted(vectors))
    assert sorted(vectors) == ["onoise.m.x1", "onoise_spectrum"]
    assert list(vectors["onoise.m.x1"]) == [2.0e-10, 2.5e-10]
    assert list(freq) == [9.0e8, 9.1e8]
    with pytest.raises(FitError):
        fit.read_wrdata(table)
    table.write_text(" frequency onoise.m.x1 onoise.m.x1.id onoise_spectrum\n 9.0e8 nan 1.0e-10 3.0e-9\n")
    with pytest.raises(FitError):
        fit.read_wrdata(table, unused=fit.NOISE_PARTS)


def test_at_frequency_needs_the_point():
    freq = np.array([880e6, 900e6, 920e6])
    assert fit.at_frequency(freq, np.array([1, 2, 3]), 900e6) == 2
    with pytest.raises(FitError):
        fit.at_frequency(freq, np.array([1, 2, 3]), 905e6)


# tank

def test_parallel_coil_matches_the_series_coil_at_its_frequency():
    g_loss, l_parallel = fit.parallel_coil(900e6, 11.3, 16e-9)
    series = fit.coil_admittance(900e6, 11.3, 16e-9)
    omega = 2 * math.pi * 900e6
    assert series.real == pytest.approx(g_loss)
    assert series.imag == pytest.approx(-1 / (omega * l_parallel))
    assert g_loss == pytest.approx(1.359e-3, rel=1e-3)


def synthetic_tank(gm, c_feed, g_rest, c_rest, freq=None):
    freq = np.linspace(860e6, 940e6, 81) if freq is None else freq
    omega = 2 * np.pi * freq
    admittance = fit.coil_admittance(freq, 11.3, 16e-9) + g_rest + 1j * omega * c_rest
    return freq, (gm - 1j * omega * c_feed) / admittance


def test_fit_transconductance_recovers_gm_and_feedforward():
    freq, gain = synthetic_tank(4.3e-3, 62e-15, -0.98e-3, 1.95e-12)
    gm, c_feed, residual = fit.fit_transconductance(freq, gain, 11.3, 16e-9)
    assert gm == pytest.approx(4.3e-3, rel=1e-6)
    assert c_feed == pytest.approx(62e-15, rel=1e-4)
    assert residual < 1e-6
    at_centre = gm - 2j * np.pi * freq[40] * c_feed
    rest = fit.tank_admittance(at_centre, gain[40], freq[40], 11.3, 16e-9)
    assert rest.real == pytest.approx(-0.98e-3, rel=1e-6)
    assert rest.imag / (2 * np.pi * freq[40]) == pytest.approx(1.95e-12, rel=1e-6)


def test_fit_transconductance_fails_on_a_reversed_gm():
    freq, gain = synthetic_tank(-4.3e-3, 62e-15, -0.98e-3, 1.95e-12)
    with pytest.raises(FitError):
        fit.fit_transconductance(freq, gain, 11.3, 16e-9)
    with pytest.raises(FitError):
        fit.fit_transconductance(freq[:3], gain[:3], 11.3, 16e-9)


def test_peak_and_bandwidth_of_a_resonance():
    freq = np.linspace(800e6, 1000e6, 40001)
    gain = 1 / (1 + 2j * (freq - 900e6) / 30e6)
    centre, bandwidth = fit.peak_and_bandwidth(freq, gain)
    assert centre == pytest.approx(900e6, abs=10e3)
    # -3 dB is slightly inside the half-power points
    assert bandwidth == pytest.approx(30e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)


def test_peak_and_bandwidth_fails_past_the_sweep():
    freq = np.linspace(890e6, 910e6, 201)
    with pytest.raises(FitError):
        fit.peak_and_bandwidth(freq, 1 / (1 + 2j * (freq - 900e6) / 30e6))


def test_fit_line_slope_intercept_residual():
    slope, intercept, residual = fit.fit_line([33, 36, 39], [-0.9, -0.99, -1.08])
    assert slope == pytest.approx(-0.03)
    assert intercept == pytest.approx(0.09)
    assert residual < 1e-12
    _, _, residual = fit.fit_line([0, 1, 2], [0, 1, 0])
    assert residual == pytest.approx(2 / 3)


def test_fit_line_needs_two_codes():
    with pytest.raises(FitError):
        fit.fit_line([36, 36], [1.0, 2.0])
    with pytest.raises(FitError):
        fit.fit_line([33, 36], [1.0])


# input and buffer

def test_input_admittance_recovers_each_pin():
    freq = 900e6
    omega = 2 * math.pi * freq
    per_pin = 0.4e-3 + 1j * omega * 0.63e-12
    source = 200 + 2 / (1j * omega * 100e-12)
    pins = 1 / (1 + source * per_pin / 2)
    g_in, c_in = fit.input_admittance(freq, 1.0, pins, 200, 100e-12)
    assert g_in == pytest.approx(0.4e-3, rel=1e-9)
    assert c_in == pytest.approx(0.63e-12, rel=1e-9)


def buffer_gain(gm, g_out, c_out, r_load, c_load, freq=900e6):
    omega = 2 * math.pi * freq
    return gm / (g_out + 1j * omega * c_out + 2 / r_load + 1j * omega * c_load)


def test_fit_buffer_recovers_gm_and_output_either_order():
    first = buffer_gain(40e-3, 46e-3, 0.15e-12, 100, 0.5e-12)
    second = buffer_gain(40e-3, 46e-3, 0.15e-12, 200, 0.5e-12)
    for result in (fit.fit_buffer(900e6, first, second, 100, 200, 0.5e-12),
                   fit.fit_buffer(900e6, second, first, 200, 100, 0.5e-12)):
        gm, g_out, c_out, residual = result
        assert gm == pytest.approx(40e-3, rel=1e-9)
        assert g_out == pytest.approx(46e-3, rel=1e-9)
        assert c_out == pytest.approx(0.15e-12, rel=1e-6)
        assert residual < 1e-9


def test_fit_buffer_fails_when_a_load_does_not_load():
    first = buffer_gain(40e-3, 46e-3, 0.15e-12, 100, 0.5e-12)
    with pytest.raises(FitError):
        fit.fit_buffer(900e6, first, first, 100, 200, 0.5e-12)
    second = buffer_gain(40e-3, 46e-3, 0.15e-12, 200, 0.5e-12)
    with pytest.raises(FitError):
        fit.fit_buffer(900e6, second, first, 100, 200, 0.5e-12)


# noise

NOISE_NAMES = [
    "frequency", "inoise_spectrum", "onoise_spectrum",
    "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt",
    "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt.id",
    "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt.1overf",
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__pfet_01v8_lvt",
    "onoise.m.xdut.xcore.x30.msky130_fd_pr__pfet_01v8_lvt",
    "onoise_r.xdut.xcore.x110.x0.rbody",
    "onoise_r.xdut.xcore.x110.x0.rbody_thermal",
    "onoise_r.xdut.xcoil.r1",
    "onoise_rq5",
]
NOISE_VALUES = [900e6, 1e-9, math.sqrt(10.0), 1.0, 0.9, 0.1, math.sqrt(2.0), math.sqrt(3.0),
                math.sqrt(0.5), math.sqrt(0.5), math.sqrt(3.0), math.sqrt(0.5)]


def test_device_noise_skips_the_parts():
    devices = fit.device_noise(NOISE_NAMES, NOISE_VALUES)
    assert devices["m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(1.0)
    assert devices["r.xdut.xcore.x110.x0.rbody"] == pytest.approx(0.5)
    assert "rq5" in devices
    assert sum(devices.values()) == pytest.approx(10.0)
    with pytest.raises(FitError):
        fit.device_noise(["frequency", "onoise_spectrum"], [1.0, 2.0])


def test_input_instances_of_the_core_only():
    assert fit.input_instances(CASES / "model_core.spice") == ["x0", "x3", "x110"]
    with pytest.raises(FitError):
        fit.input_instances(CASES / "model_core.spice", subckt="bisq_nothing")


def test_split_noise_takes_the_input_share():
    devices = fit.device_noise(NOISE_NAMES, NOISE_VALUES)
    # x0, x3 and x110, but not x30
    assert fit.split_noise(devices, 10.0, ["x0", "x3", "x110"]) == pytest.approx(0.35)
    assert fit.split_noise(devices, 10.0, ["x30"]) == pytest.approx(0.3)


def test_split_noise_fails_on_a_bad_sum_or_no_match():
    devices = fit.device_noise(NOISE_NAMES, NOISE_VALUES)
    with pytest.raises(FitError):
        fit.split_noise(devices, 12.0, ["x0"])
    with pytest.raises(FitError):
        fit.split_noise(devices, 10.0, ["x99"])


def test_integrate_noise_of_a_flat_density():
    freq = np.linspace(899.5e6, 900.5e6, 11)
    assert fit.integrate_noise(freq, np.full(11, 2e-9)) == pytest.approx(4e-18 * 1e6)
    ramp = fit.integrate_noise([0.0, 1.0], [0.0, 2.0])
    assert ramp == pytest.approx(2.0)
    with pytest.raises(FitError):
        fit.integrate_noise(freq[::-1], np.full(11, 2e-9))
    with pytest.raises(FitError):
        fit.integrate_noise([1.0], [1.0])


def test_dynamic_range_over_the_source_noise():
    dr_db, noise_dbm = fit.dynamic_range_db(-30.0, 0.0, 200.0, 1e6)
    assert noise_dbm == pytest.approx(10 * math.log10(fit.BOLTZMANN * 290 * 1e6 / 1e-3))
    assert dr_db == pytest.approx(-30.0 - noise_dbm)
    # circuit noise equal to the source's own raises the floor by 3 dB
    source = 4 * fit.BOLTZMANN * 290 * 200 * 1e6
    dr_noisy, _ = fit.dynamic_range_db(-30.0, source, 200.0, 1e6)
    assert dr_db - dr_noisy == pytest.approx(10 * math.log10(2))


# large signal

def test_tone_phasor_amplitude_and_phase():
    time = np.arange(2000) * 25e-12
    signal = 0.3 * np.cos(2 * np.pi * 900e6 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 1800e6 * time) + 0.05
    phasor = fit.tone_phasor(time, signal, 900e6)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-9)


def test_tone_phasor_needs_whole_cycles():
    time = np.arange(1990) * 25e-12
    with pytest.raises(FitError):
        fit.tone_phasor(time, np.cos(2 * np.pi * 900e6 * time), 900e6)
    with pytest.raises(FitError):
        fit.tone_phasor(time[:8], time[:8], 900e6)


def test_window_phasor_takes_its_window():
    time = np.arange(8001) * 25e-12
    signal = np.where(time < 150e-9, 5.0, 0.2) * np.sin(2 * np.pi * 900e6 * time)
    phasor = fit.window_phasor(time, signal, 900e6, 150e-9, 200e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=1e-9)


def test_tanh_describing_limits():
    assert fit.tanh_describing(1e-4)[0] == pytest.approx(1.0, rel=1e-6)
    assert fit.tanh_describing(200.0)[0] == pytest.approx(4 / (math.pi * 200.0), rel=1e-2)
    values = fit.tanh_describing([0.5, 1.0, 2.0])
    assert np.all(np.diff(values) < 0)
    # third-order term: tanh(x) = x - x^3/3, so the fundamental falls by x^2/4
    assert fit.tanh_describing(0.1)[0] == pytest.approx(1 - 0.01 / 4, rel=1e-4)


def test_model_drop_against_the_balance_by_hand():
    admittance, array_g, v_sat = 0.36e-3, 1.0e-3, 0.8
    amplitude = 0.5
    describing = fit.tanh_describing(amplitude / v_sat)[0]
    total = admittance + array_g * (1 - describing)
    drive = amplitude * total
    assert fit.tank_amplitude(drive, admittance, array_g, v_sat) == pytest.approx(amplitude, rel=1e-6)
    assert fit.model_drop_db(drive, admittance, array_g, v_sat) == pytest.approx(
        20 * math.log10(total / admittance), rel=1e-5)
    assert fit.model_drop_db(drive, admittance, 0.0, v_sat) == pytest.approx(0.0, abs=1e-9)


def test_fit_vsat_recovers_its_constant_either_order():
    admittance = complex(0.36e-3, 0.05e-3)
    array_g = 1.0e-3
    drives = [2e-5, 8e-5]
    drops = [fit.model_drop_db(drive, admittance, array_g, 0.3) for drive in drives]
    assert drops[1] > drops[0] > 0.02
    v_sat, residual = fit.fit_vsat(drives, drops, admittance, array_g)
    assert v_sat == pytest.approx(0.3, rel=1e-3)
    assert residual < 1e-3
    v_sat, _ = fit.fit_vsat(drives[::-1], drops[::-1], admittance, array_g)
    assert v_sat == pytest.approx(0.3, rel=1e-3)


def test_fit_vsat_fails_on_no_drop_or_no_array():
    admittance = complex(0.36e-3, 0.0)
    with pytest.raises(FitError):
        fit.fit_vsat([1e-5], [0.001], admittance, 1e-3)
    with pytest.raises(FitError):
        fit.fit_vsat([1e-5], [0.5], admittance, -1e-3)
    with pytest.raises(FitError):
        fit.fit_vsat([1e-5, 2e-5], [0.5], admittance, 1e-3)


def test_one_db_point_interpolates():
    powers = [-60.0] + list(np.arange(-50.0, -20.0, 1.0))
    gains = [16.0 - max(0.0, (power + 40.0) * 0.2) for power in powers]
    assert fit.one_db_point(powers, gains) == pytest.approx(-35.0)


def test_one_db_point_fails_without_a_crossing():
    powers = [-60.0, -50.0, -40.0]
    with pytest.raises(FitError):
        fit.one_db_point(powers, [16.0, 15.9, 15.5])
    with pytest.raises(FitError):
        fit.one_db_point([-40.0, -50.0, -60.0], [16.0, 15.0, 14.0])
    with pytest.raises(FitError):
        fit.one_db_point(powers, [16.0, 15.0])


def test_emf_amplitude_of_available_power():
    assert fit.emf_amplitude(0.0, 200.0) == pytest.approx(math.sqrt(8 * 200 * 1e-3))
    assert fit.emf_amplitude(-20.0, 200.0) == pytest.approx(math.sqrt(8 * 200 * 1e-5))


# log figures

def test_read_figures_takes_the_last_value():
    text = "trim_q = 3.200000e+01\nother line\ntrim_q = 3.600000e+01\n  trim_f = 8\n"
    assert fit.read_figures(text, ["trim_q", "trim_f"]) == {"trim_q": 36.0, "trim_f": 8.0}


def test_read_figures_fails_on_missing_or_garbled():
    with pytest.raises(FitError):
        fit.read_figures("trim_q = 36\n", ["trim_q", "trim_f"])
    with pytest.raises(FitError):
        fit.read_figures("trim_q = nonsense\n", ["trim_q"])


def test_fit_miller_separates_the_gate_drain_capacitance():
    omega = 2 * math.pi * 900e6
    gains = [complex(8.5, -2.9), complex(9.6, -4.6), complex(10.2, -7.4)]
    pins = [0.09e-3 + 1j * omega * 0.49e-12 + 1j * omega * 12.7e-15 * (1 + gain) for gain in gains]
    g_in, c_in, c_gd, residual = fit.fit_miller(900e6, gains, pins)
    assert g_in == pytest.approx(0.09e-3, rel=1e-6)
    assert c_in == pytest.approx(0.49e-12, rel=1e-6)
    assert c_gd == pytest.approx(12.7e-15, rel=1e-6)
    assert residual < 1e-9
    with pytest.raises(FitError):
        fit.fit_miller(900e6, gains[:1], pins[:1])
    with pytest.raises(FitError):
        fit.fit_miller(900e6, gains, pins[:2])
