#!/usr/bin/env python3
# BISQ model records

import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.deck import model_top, run_ngspice  # noqa: E402
from model.extract import R_SOURCE  # noqa: E402
from model.fit import FitError  # noqa: E402

TONES = (898e6, 902e6)
TWO_TONE_DBM = (-55.0, -50.0)
CHANNELS = (880e6, 920e6)
WANTED_DBM = -60.0
BLOCKER = 920e6
BLOCKER_DBM = [-80.0] + [float(power) for power in np.arange(-50.0, 10.5, 1.0)]
IM3_SLOPE_BOUND = 0.3     # dB per dB away from 3


def iip3_dbm(power_dbm, pins_tone, out_product, gain_product):
    """Input third-order intercept from one tone's pin amplitude and one product at the output.

    The product is referred to the pins by the gain at its own frequency, so the filter's
    slope between the tones and the products does not enter."""
    if out_product == 0 or gain_product == 0:
        raise FitError("no third-order product to refer")
    product_in = abs(out_product) / abs(gain_product)
    return power_dbm + 10 * math.log10(abs(pins_tone) / product_in)


def worst(values):
    """Lowest of the figures, so the worse side of a two-tone test."""
    if not values:
        raise FitError("nothing to choose from")
    return min(values)


def im3_slope(powers_dbm, products_db):
    """Growth of a third-order product in dB per dB of input power, between two powers."""
    if len(powers_dbm) != 2 or len(products_db) != 2 or powers_dbm[1] == powers_dbm[0]:
        raise FitError("the slope needs two distinct powers")
    return (products_db[1] - products_db[0]) / (powers_dbm[1] - powers_dbm[0])


def channel_gains(parameters, folder, vdd, temp):
    top = model_top(parameters, vdd, temp)
    deck = (top + "vin src 0 dc 0 ac 1\nvcm src_cm 0 0\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "ac lin 321 840meg 1000meg\n"
            + "let vin_d = v(in_p) - v(in_n)\nlet out_d = v(out_p) - v(out_n)\n"
            + "wrdata channels.txt vin_d out_d\n.endc\n.end\n")
    run_ngspice(deck, folder, "channels")
    freq, vectors = fit.read_wrdata(folder / "channels.txt")
    return freq, vectors["out_d"] / vectors["vin_d"]


def tone_deck(parameters, vdd, temp, first, second, step, stop, runs, options=""):
    """Deck with two sources in series; runs holds (first EMF, second EMF, file name)."""
    body = ""
    for first_emf, second_emf, name in runs:
        body += (f"alter @vin[sin] = [ 0 {first_emf:.9e} {first:.9e} 0 0 0 ]\n"
                 f"alter @vsecond[sin] = [ 0 {second_emf:.9e} {second:.9e} 0 0 0 ]\n"
                 f"tran {step:g} {stop:g} 0 {step:g}\n"
                 "linearize v(in_p) v(in_n) v(out_p) v(out_n)\n"
                 "let vin_d = v(in_p) - v(in_n)\nlet out_d = v(out_p) - v(out_n)\n"
                 f"wrdata {name} vin_d out_d\ndestroy all\n")
    return (model_top(parameters, vdd, temp)
            + f"vin src middle dc 0 ac 1 sin(0 0 {first:g} 0 0 0)\n"
            + f"vsecond middle 0 dc 0 sin(0 0 {second:g} 0 0 0)\nvcm src_cm 0 0\n"
            + options
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + body + ".endc\n.end\n")


def two_tone(parameters, folder, vdd, temp, freq, gain):
    runs = [(fit.emf_amplitude(power, R_SOURCE), fit.emf_amplitude(power, R_SOURCE), f"two_tone_{index}.txt")
            for index, power in enumerate(TWO_TONE_DBM)]
    # third-order products lie some 60 dB under the tones, below the default tolerances
    options = ".options reltol=1e-7 vntol=1e-12 abstol=1e-16\n"
    run_ngspice(tone_deck(parameters, vdd, temp, TONES[0], TONES[1], 25e-12, 700e-9, runs, options), folder,
                "two_tone")
    lower = 2 * TONES[0] - TONES[1]
    upper = 2 * TONES[1] - TONES[0]
    results = []
    for index, power in enumerate(TWO_TONE_DBM):
        time, vectors = fit.read_wrdata(folder / f"two_tone_{index}.txt")
        # 500 ns after settling holds whole cycles of both tones and both products
        phasor = {f: fit.window_phasor(time, vectors["out_d"], f, 200e-9, 700e-9) for f in (lower, upper)}
        pins = {f: fit.window_phasor(time, vectors["vin_d"], f, 200e-9, 700e-9) for f in TONES}
        sides = [iip3_dbm(power, pins[TONES[1]], phasor[lower], fit.at_frequency(freq, gain, lower)),
                 iip3_dbm(power, pins[TONES[0]], phasor[upper], fit.at_frequency(freq, gain, upper))]
        products = [20 * math.log10(abs(phasor[lower])), 20 * math.log10(abs(phasor[upper]))]
        results.append({"iip3": worst(sides), "products": products})
    slope = im3_slope(TWO_TONE_DBM, [min(result["products"]) for result in results])
    return results, slope


def blocker(parameters, folder, vdd, temp):
    wanted = fit.emf_amplitude(WANTED_DBM, R_SOURCE)
    runs = [(wanted, fit.emf_amplitude(power, R_SOURCE), f"blocker_{index}.txt")
            for index, power in enumerate(BLOCKER_DBM)]
    run_ngspice(tone_deck(parameters, vdd, temp, 900e6, BLOCKER, 25e-12, 350e-9, runs), folder, "blocker")
    gains = []
    for index in range(len(BLOCKER_DBM)):
        time, vectors = fit.read_wrdata(folder / f"blocker_{index}.txt")
        # 200 ns holds whole cycles of 900 and 920 MHz
        pins = fit.window_phasor(time, vectors["vin_d"], 900e6, 150e-9, 350e-9)
        out = fit.window_phasor(time, vectors["out_d"], 900e6, 150e-9, 350e-9)
        gains.append(20 * math.log10(abs(out / pins)))
    return fit.one_db_point(BLOCKER_DBM, gains), gains[0]


def record_corner(path, out):
    """Run every record for one fitted corner; return the figures and the failures."""
    record = json.loads(pathlib.Path(path).read_text())
    parameters = record["parameters"]
    corner = record["corner"]
    vdd, temp = record["vdd"], record["temp"]
    folder = pathlib.Path(out) / corner
    figures = {}
    failures = []
    print(f"records: {corner} from {path}", flush=True)

    try:
        freq, gain = channel_gains(parameters, folder, vdd, temp)
        centre_db = 20 * math.log10(abs(fit.at_frequency(freq, gain, 900e6)))
        figures["gain_900_db"] = centre_db
        for channel in CHANNELS:
            channel_db = 20 * math.log10(abs(fit.at_frequency(freq, gain, channel)))
            figures[f"gain_{channel / 1e6:.0f}_db"] = channel_db
            figures[f"rejection_{channel / 1e6:.0f}_db"] = centre_db - channel_db
    except FitError as error:
        failures.append(f"channels: {error}")
        freq = gain = None

    if freq is not None:
        try:
            results, slope = two_tone(parameters, folder, vdd, temp, freq, gain)
            for power, result in zip(TWO_TONE_DBM, results):
                figures[f"iip3_at_{-power:.0f}_dbm"] = result["iip3"]
            figures["im3_slope_db_per_db"] = slope
            figures["iip3_dbm"] = results[-1]["iip3"]
            if abs(slope - 3) > IM3_SLOPE_BOUND:
                failures.append(f"two_tone: third-order products grow {slope:.2f} dB per dB, not 3")
        except FitError as error:
            failures.append(f"two_tone: {error}")

    try:
        blocker_dbm, reference_db = blocker(parameters, folder, vdd, temp)
        figures["blocker_1db_dbm"] = blocker_dbm
        figures["blocker_reference_gain_db"] = reference_db
    except FitError as error:
        failures.append(f"blocker: {error}")

    lines = [f"* records of the Verilog-A model fitted at {corner} ({path})"]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    lines += [f"FAILED {failure}" for failure in failures]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    for line in lines[1:]:
        print(f"records: {corner}: {line}", flush=True)
    return corner, figures, failures


def main(arguments):
    if len(arguments) < 2:
        print("usage: records.py OUT_FOLDER PARAMETERS.json [...]", file=sys.stderr)
        return 2
    out = pathlib.Path(arguments[0])
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    status = 0
    for path in arguments[1:]:
        if not pathlib.Path(path).is_file():
            print(f"records: FAILED: {path} is missing, so its corner has no records", flush=True)
            rows.append((pathlib.Path(path).parent.name, {}, [f"{path} is missing"]))
            status = 1
            continue
        corner, figures, failures = record_corner(path, out)
        rows.append((corner, figures, failures))
        if failures:
            status = 1

    names = ["gain_900_db", "rejection_880_db", "rejection_920_db", "iip3_dbm", "im3_slope_db_per_db",
             "blocker_1db_dbm"]
    table = ["| Corner | " + " | ".join(names) + " | Failures |",
             "|---" * (len(names) + 2) + "|"]
    for corner, figures, failures in rows:
        cells = [f"{figures[name]:.2f}" if name in figures else "" for name in names]
        table.append(f"| {corner} | " + " | ".join(cells) + f" | {'; '.join(failures)} |")
    (out / "summary.md").write_text("\n".join(table) + "\n")
    print(f"records: summary in {out / 'summary.md'}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
