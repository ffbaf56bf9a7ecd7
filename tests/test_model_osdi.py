# Compiled Verilog-A model in ngspice against its own equations

import math

import numpy as np
import pytest

from model import extract, fit
from model.deck import OSDI, model_top, run_ngspice

KNOWN = {
    "q_code": 36, "f_code": 8, "g_in": 0.42e-3, "c_in": 0.63e-12, "gm_in": 4.26e-3, "c_feed": 56e-15, "c_gd": 12.7e-15,
    "l_tank": 16e-9, "r_coil": 11.3, "c_zero": 1.44e-12, "c_step": 55e-15, "g_loss": 0.04e-3,
    "g_unit": 28.4e-6, "c_unit": 1.8e-15, "v_sat": 0.85, "gm_buffer": 39.7e-3, "g_out": 46.3e-3,
    "c_out": 0.15e-12, "noise_input": 5.2e-23, "noise_tank": 4.7e-23, "noise_unit": 3.7e-25,
}


@pytest.fixture(scope="module")
def small_signal(tmp_path_factory):
    assert OSDI.is_file(), f"{OSDI} is missing; make model builds it"
    folder = tmp_path_factory.mktemp("osdi")
    deck = (model_top(KNOWN, 1.8, 27)
            + "vin src 0 dc 0 ac 1\nvcm src_cm 0 0\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "ac lin 801 800meg 1000meg\n"
            + "let vin_d = v(in_p) - v(in_n)\nlet out_d = v(out_p) - v(out_n)\n"
            + "wrdata ac.txt vin_d out_d\n"
            + "noise v(out_p,out_n) vin lin 3 899meg 901meg\n"
            + "setplot noise1\nwrdata noise.txt onoise_spectrum\n"
            + ".endc\n.end\n")
    print("running the model's AC and noise in ngspice")
    run_ngspice(deck, folder, "small")
    return folder


def test_peak_bandwidth_and_gain_follow_the_closed_form(small_signal):
    freq, vectors = fit.read_wrdata(small_signal / "ac.txt")
    simulated = vectors["out_d"] / vectors["vin_d"]
    expected = extract.model_gain(KNOWN, freq)
    centre, bandwidth = fit.peak_and_bandwidth(freq, simulated)
    centre_expected, bandwidth_expected = fit.peak_and_bandwidth(freq, expected)
    print(f"peak {centre / 1e6:.2f} MHz, bandwidth {bandwidth / 1e6:.3f} MHz")
    assert centre == pytest.approx(centre_expected, abs=0.3e6)
    assert bandwidth == pytest.approx(bandwidth_expected, rel=2e-3)
    gain = 20 * math.log10(abs(fit.at_frequency(freq, simulated, 900e6)))
    assert gain == pytest.approx(20 * math.log10(abs(fit.at_frequency(freq, expected, 900e6))), abs=0.01)
    # the loaded tank is about 30 MHz wide, so a wrong sign on the array would show at once
    assert 25e6 < bandwidth < 40e6


def test_noise_follows_the_closed_form(small_signal):
    freq, vectors = fit.read_wrdata(small_signal / "noise.txt")
    transimpedance = abs(extract.noise_transimpedance(KNOWN))
    current = KNOWN["noise_input"] + KNOWN["noise_tank"] + KNOWN["q_code"] * KNOWN["noise_unit"]
    expected = math.sqrt(current) * transimpedance
    simulated = fit.at_frequency(freq, vectors["onoise_spectrum"], 900e6)
    print(f"output noise {simulated:.4e} V/rtHz against {expected:.4e}")
    assert simulated == pytest.approx(expected, rel=0.01)


def test_tone_compresses_as_the_describing_function(tmp_path):
    powers = [-60.0, -28.0]
    body = ""
    for index, power in enumerate(powers):
        emf = fit.emf_amplitude(power, 200)
        body += (f"alter @vin[sin] = [ 0 {emf:.9e} 900meg 0 0 0 ]\n"
                 "tran 10p 200n 0 10p\nlinearize v(in_p) v(in_n) v(out_p) v(out_n)\n"
                 "let vin_d = v(in_p) - v(in_n)\nlet out_d = v(out_p) - v(out_n)\n"
                 f"wrdata tone_{index}.txt vin_d out_d\ndestroy all\n")
    deck = (model_top(KNOWN, 1.8, 27) + "vin src 0 dc 0 ac 1 sin(0 0 900meg 0 0 0)\nvcm src_cm 0 0\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + body + ".endc\n.end\n")
    print("running two tones through the model")
    run_ngspice(deck, tmp_path, "tones")
    gains = []
    for index in range(len(powers)):
        time, vectors = fit.read_wrdata(tmp_path / f"tone_{index}.txt")
        pins = fit.window_phasor(time, vectors["vin_d"], 900e6, 150e-9, 200e-9)
        out = fit.window_phasor(time, vectors["out_d"], 900e6, 150e-9, 200e-9)
        gains.append((abs(pins), 20 * math.log10(abs(out / pins))))
    drive = abs(extract.transconductance(KNOWN)) * gains[1][0]
    expected = fit.model_drop_db(drive, extract.small_tank_admittance(KNOWN), KNOWN["q_code"] * KNOWN["g_unit"],
                                 KNOWN["v_sat"])
    simulated = gains[0][1] - gains[1][1]
    print(f"drop {simulated:.3f} dB against {expected:.3f} dB")
    assert expected > 0.5
    # a 10 ps step keeps the trapezoidal shift of the resonance small
    assert simulated == pytest.approx(expected, abs=0.05)
    assert np.isfinite(gains[0][1])
