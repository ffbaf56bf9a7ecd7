#!/usr/bin/env python3
# BISQ model bench

import json
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# import the model package, not this script, which shares its name
sys.path[0] = str(ROOT)

from model import fit  # noqa: E402
from model.deck import environment, model_top, run_ngspice  # noqa: E402
from model.fit import FitError  # noqa: E402
from model.extract import (CENTRE, R_LOAD_SECOND, R_SOURCE, VSAT_RESIDUAL_DB,  # noqa: E402
                           fit_large_signal, fit_small_signal, predicted_one_db, tank_loss, tone_drops)

CODE_STEP = 3
TRIM_MEASURES = ("s_gpk", "s_fpk", "s_flo", "s_fhi", "s_pha", "s_phb")
SMALL_DBM = -60.0
FIRST_DBM = -36.0
LAST_FIRST_DBM = -24.0
FIRST_DROP_DB = 0.1


def say(text):
    print(f"model: {text}", flush=True)


def circuit(env, source):
    return (f"* BISQ model fit at {env['SIGNOFF_CORNER']}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/spice/bisq_coil.spice\n"
            f".include {ROOT}/spice/bisq_leads.spice\n"
            f".include {ROOT}/spice/bisq.spice\n"
            f".include {ROOT}/benches/bisq_fixture.spice\n"
            f"vin src 0 {source}\n"
            "vcm src_cm 0 0\n")


def set_codes(q_code, f_code):
    lines = []
    for bit in range(6):
        lines.append(f"alter vq{bit} dc = {((q_code >> bit) & 1) * float(os.environ['SIGNOFF_VDD'])}")
    for bit in range(4):
        lines.append(f"alter vf{bit} dc = {((f_code >> bit) & 1) * float(os.environ['SIGNOFF_VDD'])}")
    return "\n".join(lines) + "\n"


DIFFERENTIAL = ("let vin_d = v(in_p) - v(in_n)\n"
                "let tank_d = v(xdut.tank_p) - v(xdut.tank_n)\n"
                "let out_d = v(out_p) - v(out_n)\n")


# transistor runs

def trim(env, folder):
    deck = (circuit(env, "dc 0 ac 1")
            + ".save v(in_p) v(in_n) v(out_p) v(out_n)\n"
            + ".control\nset num_threads=1\n"
            + f".include {ROOT}/benches/trim.ctl\n"
            + "print trim_q trim_f trim_f_bracketed\n.endc\n.end\n")
    text = run_ngspice(deck, folder, "trim", may_fail=TRIM_MEASURES)
    codes = fit.read_figures(text, ("trim_q", "trim_f", "trim_f_bracketed"))
    return int(round(codes["trim_q"])), int(round(codes["trim_f"])), int(round(codes["trim_f_bracketed"]))


def small_signal(env, folder, q_codes, q_trim, f_trim, f_other):
    body = ""
    for q_code in q_codes:
        body += (set_codes(q_code, f_trim)
                 + "ac lin 241 840meg 960meg\n" + DIFFERENTIAL
                 + f"wrdata ac_q{q_code}.txt v(src) vin_d tank_d out_d\n"
                 + "destroy all\n"
                 + "noise v(out_p,out_n) vin lin 3 899meg 901meg 1\n"
                 + "setplot noise1\n"
                 + f"wrdata noise_q{q_code}.txt all\n"
                 + "destroy all\n")
    body += (set_codes(q_trim, f_other)
             + "ac lin 241 840meg 960meg\n" + DIFFERENTIAL
             + "wrdata ac_f.txt v(src) vin_d tank_d out_d\n"
             + "destroy all\n"
             + set_codes(q_trim, f_trim)
             + f"alter rload = {R_LOAD_SECOND}\n"
             + "ac lin 241 840meg 960meg\n" + DIFFERENTIAL
             + "wrdata ac_load.txt v(src) vin_d tank_d out_d\n")
    # sparse solver, because KLU breaks .noise in this ngspice build
    deck = (circuit(env, "dc 0 ac 1") + ".options sparse\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + body + ".endc\n.end\n")
    run_ngspice(deck, folder, "small_signal")


def tones(env, folder, name, q_code, f_code, powers):
    body = set_codes(q_code, f_code)
    for index, power in enumerate(powers):
        emf = fit.emf_amplitude(power, R_SOURCE)
        body += (f"alter @vin[sin] = [ 0 {emf:.9e} 900meg 0 0 0 ]\n"
                 "tran 25p 200n 0 25p\n"
                 "linearize v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n)\n"
                 + DIFFERENTIAL
                 + f"wrdata {name}_{index}.txt vin_d tank_d out_d\n"
                 "destroy all\n")
    # KLU, which ran these transients about 1.5 times as fast as the sparse solver
    deck = (circuit(env, "dc 0 ac 1 sin(0 0 900meg 0 0 0)") + ".options klu\n"
            + ".save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n)\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + body + ".endc\n.end\n")
    run_ngspice(deck, folder, name)
    results = []
    for index in range(len(powers)):
        time, vectors = fit.read_wrdata(folder / f"{name}_{index}.txt")
        # last 50 ns, exactly 45 cycles of 900 MHz
        pins = fit.window_phasor(time, vectors["vin_d"], CENTRE, 150e-9, 200e-9)
        tank = fit.window_phasor(time, vectors["tank_d"], CENTRE, 150e-9, 200e-9)
        out = fit.window_phasor(time, vectors["out_d"], CENTRE, 150e-9, 200e-9)
        results.append({"pins": pins, "tank": tank, "out": out})
    return results


# fits

def model_runs(env, folder, parameters):
    top = model_top(parameters, env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"])
    deck = (top + "vin src 0 dc 0 ac 1\nvcm src_cm 0 0\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "ac lin 801 700meg 1100meg\n" + "let vin_d = v(in_p) - v(in_n)\nlet out_d = v(out_p) - v(out_n)\n"
            + "wrdata model_ac.txt vin_d out_d\n"
            + "noise v(out_p,out_n) vin lin 11 899.5meg 900.5meg\n"
            + "setplot noise1\nwrdata model_noise.txt inoise_spectrum onoise_spectrum\n"
            + ".endc\n.end\n")
    run_ngspice(deck, folder, "model_small")
    freq, vectors = fit.read_wrdata(folder / "model_ac.txt")
    gain = vectors["out_d"] / vectors["vin_d"]
    gain_db = 20 * math.log10(abs(fit.at_frequency(freq, gain, CENTRE)))
    centre, bandwidth = fit.peak_and_bandwidth(freq, gain)
    noise_freq, noise = fit.read_wrdata(folder / "model_noise.txt")
    input_noise = fit.integrate_noise(noise_freq, noise["inoise_spectrum"])
    onoise = float(fit.at_frequency(noise_freq, noise["onoise_spectrum"], CENTRE))
    inoise = float(fit.at_frequency(noise_freq, noise["inoise_spectrum"], CENTRE))

    # compression by transient tones
    powers = [SMALL_DBM] + list(np.arange(-50.0, -9.9, 0.5))
    body = ""
    for index, power in enumerate(powers):
        emf = fit.emf_amplitude(power, R_SOURCE)
        body += (f"alter @vin[sin] = [ 0 {emf:.9e} 900meg 0 0 0 ]\n"
                 "tran 25p 200n 0 25p\n"
                 "linearize v(in_p) v(in_n) v(out_p) v(out_n)\n"
                 "let vin_d = v(in_p) - v(in_n)\nlet out_d = v(out_p) - v(out_n)\n"
                 f"wrdata model_tone_{index}.txt vin_d out_d\n"
                 "destroy all\n")
    deck = (top + "vin src 0 dc 0 ac 1 sin(0 0 900meg 0 0 0)\nvcm src_cm 0 0\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + body + ".endc\n.end\n")
    run_ngspice(deck, folder, "model_tones")
    gains = []
    for index in range(len(powers)):
        time, vectors = fit.read_wrdata(folder / f"model_tone_{index}.txt")
        pins = fit.window_phasor(time, vectors["vin_d"], CENTRE, 150e-9, 200e-9)
        out = fit.window_phasor(time, vectors["out_d"], CENTRE, 150e-9, 200e-9)
        gains.append(20 * math.log10(abs(out / pins)))
    p1db = fit.one_db_point(powers, gains)
    return {"gain_db": gain_db, "centre": centre, "bandwidth": bandwidth, "input_noise_v2": input_noise, "onoise": onoise, "inoise": inoise,
            "ip1db_dbm": p1db, "tone_gain_db": gains[0]}


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    temp = float(env["SIGNOFF_TEMP"])
    # coil's series resistance at the corner's temperature, as the transistor runs see it
    resistance, inductance = fit.coil_series(ROOT / "spice" / "bisq_coil.spice")
    coil = (fit.coil_resistance_at(ROOT / "spice" / "bisq_coil.spice", resistance, temp), inductance)
    instances = fit.input_instances(env["SIGNOFF_NETLIST"])
    say(f"corner {corner}, coil {coil[0]:.3g} ohm and {coil[1] * 1e9:.4g} nH, input instances {' '.join(instances)}")

    # trimmed codes
    q_trim, f_trim, f_bracketed = trim(env, folder)
    say(f"trimmed codes q {q_trim} f {f_trim}")
    if q_trim + CODE_STEP <= 63 and q_trim - CODE_STEP >= 0:
        q_codes = [q_trim - CODE_STEP, q_trim, q_trim + CODE_STEP]
    elif q_trim - CODE_STEP < 0:
        q_codes = [q_trim, q_trim + CODE_STEP, q_trim + 2 * CODE_STEP]
    else:
        q_codes = [q_trim - 2 * CODE_STEP, q_trim - CODE_STEP, q_trim]
    f_other = f_trim + 1 if f_trim < 15 else f_trim - 1

    # small-signal fit
    small_signal(env, folder, q_codes, q_trim, f_trim, f_other)
    parameters, checks, transistor = fit_small_signal(folder, q_codes, q_trim, f_trim, f_other, coil,
                                                      instances, say)
    say(f"transistor gain at 900 MHz {transistor['gain_db']:.3f} dB")

    # tanh constant from two large tones, the second near the predicted 1 dB point
    # A tone that barely compresses, or expands a little, fits no tanh constant, so the first
    # tone is raised in 3 dB steps until its gain drops measurably.
    first_dbm = FIRST_DBM
    first = tones(env, folder, "tones_first", q_trim, f_trim, [SMALL_DBM, first_dbm])
    while tone_drops(first)[1][0] < FIRST_DROP_DB:
        if first_dbm >= LAST_FIRST_DBM:
            raise FitError(f"no tone up to {LAST_FIRST_DBM:g} dBm drops the gain by {FIRST_DROP_DB} dB")
        say(f"{first_dbm:g} dBm drops {tone_drops(first)[1][0]:.3f} dB, first tone raised by 3 dB")
        first_dbm += 3.0
        first = first[:1] + tones(env, folder, f"tones_first_{int(-first_dbm)}", q_trim, f_trim, [first_dbm])
    v_sat, residual, drops, small_db = fit_large_signal(parameters, first, transistor["gain_db"])
    parameters["v_sat"] = v_sat
    second_dbm = round(min(max(predicted_one_db(parameters), -45.0), -15.0), 1)
    say(f"{first_dbm:g} dBm drops {drops[0]:.3f} dB, V_sat {v_sat * 1e3:.1f} mV, next tone {second_dbm:g} dBm")
    second = tones(env, folder, "tones_second", q_trim, f_trim, [second_dbm])
    v_sat, residual, drops, small_db = fit_large_signal(parameters, first + second, transistor["gain_db"])
    parameters["v_sat"] = v_sat
    say(f"{second_dbm:g} dBm drops {drops[1]:.3f} dB, V_sat {v_sat * 1e3:.1f} mV, residual {residual:.3f} dB")
    if residual > VSAT_RESIDUAL_DB:
        raise FitError(f"tanh fit misses a tone's gain drop by {residual:.3f} dB (bound {VSAT_RESIDUAL_DB} dB)")
    checks["vsat_residual_db"] = residual

    # the model itself
    model = model_runs(env, folder, parameters)
    gain_error = abs(model["gain_db"] - transistor["gain_db"])
    dr_db, noise_dbm = fit.dynamic_range_db(model["ip1db_dbm"], model["input_noise_v2"], R_SOURCE, 1e6)
    nf_model = 10 * math.log10(1 + model["inoise"] ** 2 / (4 * fit.BOLTZMANN * fit.T_SOURCE * R_SOURCE))
    nf_transistor = 10 * math.log10(1 + transistor["inoise_trim"] ** 2
                                    / (4 * fit.BOLTZMANN * fit.T_SOURCE * R_SOURCE))

    record = {"corner": corner, "vdd": float(env["SIGNOFF_VDD"]), "temp": temp,
              "parameters": parameters, "checks": checks,
              "transistor": {"gain_db": transistor["gain_db"], "nf_db": nf_transistor,
                             "centre_hz": transistor["centre"], "bandwidth_hz": transistor["bandwidth"],
                             "tone_drops_db": drops, "tone_dbm": [first_dbm, second_dbm]},
              "model": {"gain_db": model["gain_db"], "nf_db": nf_model,
                        "centre_hz": model["centre"], "bandwidth_hz": model["bandwidth"], "ip1db_dbm": model["ip1db_dbm"],
                        "noise_dbm": noise_dbm, "dr_db": dr_db}}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")

    print(f"figures from the Verilog-A model fitted at {corner} to the extracted core's runs in this bench")
    figures = [
        ("gain_error_db", gain_error), ("dr_db", dr_db),
        ("model_gain_db", model["gain_db"]), ("transistor_gain_db", transistor["gain_db"]),
        ("model_centre_mhz", model["centre"] / 1e6), ("transistor_centre_mhz", transistor["centre"] / 1e6),
        ("model_bw_mhz", model["bandwidth"] / 1e6), ("transistor_bw_mhz", transistor["bandwidth"] / 1e6),
        ("model_ip1db_dbm", model["ip1db_dbm"]), ("model_noise_dbm", noise_dbm),
        ("model_nf_db", nf_model), ("transistor_nf_db", nf_transistor),
        ("q_code", q_trim), ("f_code", f_trim),
        ("gm_in_ms", parameters["gm_in"] * 1e3), ("c_feed_ff", parameters["c_feed"] * 1e15),
        ("c_gd_ff", parameters["c_gd"] * 1e15),
        ("g_loss_ms", tank_loss(parameters) * 1e3), ("g_device_ms", parameters["g_loss"] * 1e3),
        ("g_unit_us", parameters["g_unit"] * 1e6), ("c_unit_ff", parameters["c_unit"] * 1e15),
        ("c_tank_pf", (parameters["c_zero"] + f_trim * parameters["c_step"]) * 1e12),
        ("c_step_ff", parameters["c_step"] * 1e15),
        ("vsat_mv", v_sat * 1e3), ("gm_buffer_ms", parameters["gm_buffer"] * 1e3),
        ("g_out_ms", parameters["g_out"] * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if f_bracketed != 1:
        say("note: the frequency search did not bracket 900 MHz, so the fit is at the end of the bank")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, KeyError, ValueError) as error:
        print(f"model: FAILED: {error}", flush=True)
        sys.exit(1)
