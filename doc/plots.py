#!/usr/bin/env python3
"""BISQ datasheet curves"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/datasheet/bisq_datasheet.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
CORNER_RUN = (f"signoff sim {CONFIG} gain noise fcode --corner {','.join(CORNERS)}"
              " --samples 0 -j 2 --out build/datasheet/corners")
TYPICAL_RUN = (f"signoff sim {CONFIG} qcode compression codestep --corner tt"
               " --samples 0 -j 2 --out build/datasheet/typical")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DataError(Exception):
    """A run's file is missing or cannot be read, or a curve cannot be measured"""


# Reading

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing (run make datasheet-runs)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise DataError(f"{path}: columns {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} rows, too few for a curve")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def printed(path, name):
    """Last value that a run's log prints as 'name = number'"""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing (run make datasheet-runs)")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    values = [float(match.group(1)) for match in map(pattern.match, path.read_text().splitlines())
              if match]
    if not values:
        raise DataError(f"{path}: prints no value of {name}")
    return values[-1]


# Measurements

def peak(x, y):
    """Peak of a sampled curve, refined by a parabola through the highest sample and its neighbours"""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    index = int(np.argmax(y))
    if index == 0 or index == len(y) - 1:
        raise DataError(f"peak at the edge of the sweep ({x[index]:g})")
    curve = np.polyfit(x[index - 1:index + 2] - x[index], y[index - 1:index + 2], 2)
    if curve[0] >= 0:
        return x[index], y[index]
    offset = -curve[1] / (2 * curve[0])
    return x[index] + offset, np.polyval(curve, offset)


def band_edges(x, y, drop=3.0):
    """Points either side of the peak where the curve is drop below it, by linear interpolation"""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    x_peak, y_peak = peak(x, y)
    level = y_peak - drop
    index = int(np.argmax(y))

    below = np.nonzero(y[:index] < level)[0]
    if len(below) == 0:
        raise DataError(f"no point {drop:g} below the peak under {x_peak:g}")
    j = below[-1]
    lower = x[j] + (level - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j])

    above = np.nonzero(y[index + 1:] < level)[0]
    if len(above) == 0:
        raise DataError(f"no point {drop:g} below the peak over {x_peak:g}")
    j = index + 1 + above[0]
    upper = x[j - 1] + (level - y[j - 1]) * (x[j] - x[j - 1]) / (y[j] - y[j - 1])
    return lower, upper


def value_at(x, y, x0):
    """Curve at x0, by linear interpolation inside the sweep"""
    x = np.asarray(x, dtype=float)
    if not x[0] <= x0 <= x[-1]:
        raise DataError(f"{x0:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(x0, x, y))


def is_growing(frequency, gain_db, phase, offset=4e6):
    """True when the phase rises through the peak, the sign of a resonance that grows"""
    frequency_peak, _ = peak(frequency, gain_db)
    below = value_at(frequency, phase, frequency_peak - offset)
    above = value_at(frequency, phase, frequency_peak + offset)
    return above > below


def compression_point(input_dbm, gain_db, output_dbm):
    """Input and output power where the gain has fallen 1 dB below that of the weakest tone"""
    input_dbm = np.asarray(input_dbm, dtype=float)
    order = np.argsort(input_dbm)
    input_dbm = input_dbm[order]
    gain_db = np.asarray(gain_db, dtype=float)[order]
    output_dbm = np.asarray(output_dbm, dtype=float)[order]
    if np.any(np.diff(input_dbm) <= 0):
        raise DataError("input powers repeat")
    drop = gain_db[0] - gain_db
    over = np.nonzero(drop >= 1)[0]
    if len(over) == 0:
        raise DataError(f"the gain falls only {drop.max():.2f} dB up to {input_dbm[-1]:g} dBm")
    k = over[0]
    share = (1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    point_in = input_dbm[k - 1] + share * (input_dbm[k] - input_dbm[k - 1])
    point_out = output_dbm[k - 1] + share * (output_dbm[k] - output_dbm[k - 1])
    return point_in, point_out


def envelope(time, signal, span):
    """Half the peak-to-peak swing in windows of span samples, at each window's end"""
    signal = np.asarray(signal, dtype=float)
    count = len(signal) // span
    if count < 1:
        raise DataError(f"{len(signal)} samples, fewer than one window of {span}")
    windows = signal[:count * span].reshape(count, span)
    ends = np.asarray(time, dtype=float)[span - 1:count * span:span]
    return ends, (windows.max(axis=1) - windows.min(axis=1)) / 2


def rising_crossing(time, signal, level):
    """First time the signal rises through level, by linear interpolation"""
    signal = np.asarray(signal, dtype=float)
    time = np.asarray(time, dtype=float)
    crossings = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    if len(crossings) == 0:
        raise DataError(f"the signal never rises through {level:g}")
    j = crossings[0]
    return time[j] + (level - signal[j]) * (time[j + 1] - time[j]) / (signal[j + 1] - signal[j])


# Runs

def run_folder(runs, group, bench, corner):
    folder = Path(runs) / group / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: no run folder (run make datasheet-runs)")
    return folder


def gain_runs(runs):
    results = {}
    for corner in CORNERS:
        folder = run_folder(runs, "corners", "gain", corner)
        curve = read_table(folder / "gain.dat", ["frequency", "gain_db"])
        frequency, gain = curve["frequency"], curve["gain_db"]
        centre, top = peak(frequency, gain)
        lower, upper = band_edges(frequency, gain)
        results[corner] = {
            "frequency": frequency, "gain": gain,
            "q_code": int(printed(folder / "run.log", "q_code")),
            "f_code": int(printed(folder / "run.log", "f_code")),
            "peak_db": top, "centre_mhz": centre / 1e6,
            "bandwidth_mhz": (upper - lower) / 1e6,
            "gain_900_db": value_at(frequency, gain, 900e6),
        }
    return results


def noise_runs(runs):
    results = {}
    for corner in CORNERS:
        folder = run_folder(runs, "corners", "noise", corner)
        curve = read_table(folder / "noise_figure.dat", ["frequency", "nf_db"])
        results[corner] = {
            "frequency": curve["frequency"], "nf": curve["nf_db"],
            "nf_900_db": value_at(curve["frequency"], curve["nf_db"], 900e6),
        }
    return results


def fcode_runs(runs):
    results = {}
    for corner in CORNERS:
        folder = run_folder(runs, "corners", "fcode", corner)
        centres = []
        for code in range(16):
            curve = read_table(folder / f"fcode_{code}.dat", ["frequency", "gain_db"])
            centres.append(peak(curve["frequency"], curve["gain_db"])[0] / 1e6)
        results[corner] = {
            "centre_mhz": np.array(centres),
            "q_code": int(printed(folder / "run.log", "q_code")),
            "f_code": int(printed(folder / "run.log", "f_code")),
        }
    return results


def qcode_run(runs):
    folder = run_folder(runs, "typical", "qcode", "tt")
    codes, bandwidths, peaks, centres = [], [], [], []
    growing = None
    for code in range(64):
        curve = read_table(folder / f"qcode_{code}.dat", ["frequency", "gain_db", "phase_rad"])
        if is_growing(curve["frequency"], curve["gain_db"], curve["phase_rad"]):
            growing = code
            break
        lower, upper = band_edges(curve["frequency"], curve["gain_db"])
        centre, top = peak(curve["frequency"], curve["gain_db"])
        codes.append(code)
        bandwidths.append((upper - lower) / 1e6)
        peaks.append(top)
        centres.append(centre / 1e6)
    return {
        "codes": np.array(codes), "bandwidth_mhz": np.array(bandwidths),
        "peak_db": np.array(peaks), "centre_mhz": np.array(centres), "growing": growing,
        "q_code": int(printed(folder / "run.log", "q_code")),
        "f_code": int(printed(folder / "run.log", "f_code")),
    }


def compression_run(runs):
    folder = run_folder(runs, "typical", "compression", "tt")
    sweep = read_table(folder / "compression.dat", ["pin_dbm", "pout_dbm", "gain_db"])
    point_in, point_out = compression_point(sweep["pin_dbm"], sweep["gain_db"], sweep["pout_dbm"])
    return {**sweep, "point_in": point_in, "point_out": point_out,
            "q_code": int(printed(folder / "run.log", "q_code")),
            "f_code": int(printed(folder / "run.log", "f_code"))}


def codestep_run(runs):
    folder = run_folder(runs, "typical", "codestep", "tt")
    wave = read_table(folder / "codestep.dat", ["time", "out_diff", "q5_pin"])
    time, output, pin = wave["time"], wave["out_diff"], wave["q5_pin"]
    step = rising_crossing(time, pin, pin.max() / 2)

    # 45 samples of 25 ps span just over one 900 MHz period
    ends, amplitude = envelope(time, output, 45)
    before = amplitude[(ends > step - 50e-9) & (ends < step)]
    final = amplitude[ends > ends[-1] - 50e-9]
    after = amplitude[ends > step + 45 * 25e-12]
    if len(before) == 0 or len(final) == 0 or len(after) == 0:
        raise DataError(f"{folder}: the waveform does not span 50 ns either side of the step")
    return {
        "time": time, "output": output, "ends": ends, "amplitude": amplitude, "step": step,
        "before_mv": 1e3 * before.mean(), "final_mv": 1e3 * final.mean(),
        "lowest_mv": 1e3 * after.min(),
    }


# Tables

def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def tables(gain, noise, fcode, qcode, compression, codestep):
    parts = [f"Five corners: `{CORNER_RUN}`", f"Typical: `{TYPICAL_RUN}`", "Extracted core."]

    parts.append(markdown(
        ["Corner", "Q code", "Frequency code", "Peak gain", "Centre", "-3 dB bandwidth",
         "Gain at 900 MHz", "NF at 900 MHz"],
        [[corner, str(gain[corner]["q_code"]), str(gain[corner]["f_code"]),
          f"{gain[corner]['peak_db']:.2f} dB", f"{gain[corner]['centre_mhz']:.1f} MHz",
          f"{gain[corner]['bandwidth_mhz']:.1f} MHz", f"{gain[corner]['gain_900_db']:.2f} dB",
          f"{noise[corner]['nf_900_db']:.2f} dB"] for corner in CORNERS]))

    parts.append(markdown(
        ["Frequency code"] + CORNERS,
        [[str(code)] + [f"{fcode[corner]['centre_mhz'][code]:.1f}" for corner in CORNERS]
         for code in range(16)]) + "\n\nCentre frequency in MHz at each corner's trimmed Q code.")

    growing = qcode["growing"]
    parts.append(markdown(
        ["Q code", "-3 dB bandwidth", "Peak gain", "Centre"],
        [[str(code), f"{width:.2f} MHz", f"{top:.2f} dB", f"{centre:.1f} MHz"]
         for code, width, top, centre in zip(qcode["codes"], qcode["bandwidth_mhz"],
                                             qcode["peak_db"], qcode["centre_mhz"])])
        + f"\n\nTypical corner at frequency code {qcode['f_code']}, trimmed Q code {qcode['q_code']}."
        + (f" The resonance grows from Q code {growing}." if growing is not None
           else " No Q code up to 63 grows."))

    parts.append(markdown(
        ["Input", "Output", "Gain"],
        [[f"{pin:.0f} dBm", f"{pout:.2f} dBm", f"{g:.2f} dB"]
         for pin, pout, g in zip(compression["pin_dbm"], compression["pout_dbm"],
                                 compression["gain_db"])])
        + f"\n\nInput 1 dB compression {compression['point_in']:.1f} dBm, output"
        f" {compression['point_out']:.1f} dBm into 100 ohm, from {len(compression['pin_dbm'])} tones.")

    parts.append(markdown(
        ["Step time", "Amplitude before", "Final amplitude", "Lowest after the step"],
        [[f"{codestep['step'] * 1e9:.1f} ns", f"{codestep['before_mv']:.2f} mV",
          f"{codestep['final_mv']:.2f} mV", f"{codestep['lowest_mv']:.2f} mV"]]))
    return "\n\n".join(parts) + "\n"


# Plots

def footnote(figure, run):
    figure.text(0.01, 0.012, f"Extracted core. Drawn by doc/plots.py from the run of {run}",
                fontsize=6.5, color="0.3", wrap=True)


def draw(out, gain, noise, fcode, qcode, compression, codestep):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(CORNERS, ["black", "tab:red", "tab:blue", "tab:orange", "tab:green"]))
    written = []

    def start(title):
        figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
        axes.set_title(title)
        axes.grid(True, color="0.85")
        return figure, axes

    def save(figure, name, run):
        footnote(figure, run)
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        path = Path(out) / f"datasheet_{name}.png"
        figure.savefig(path)
        plt.close(figure)
        written.append(path)
        print(f"plots: wrote {path}")

    # Draw the trimmed gain at the five corners
    figure, axes = start("BISQ gain at the trimmed codes")
    for corner in CORNERS:
        run = gain[corner]
        axes.plot(run["frequency"] / 1e6, run["gain"], color=colours[corner],
                  label=f"{corner} (Q {run['q_code']}, F {run['f_code']})")
    axes.axvline(900, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlim(700, 1100)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend()
    save(figure, "gain", CORNER_RUN)

    # Draw the noise figure at the five corners
    figure, axes = start("BISQ noise figure at the trimmed codes, 200 ohm source")
    for corner in CORNERS:
        axes.plot(noise[corner]["frequency"] / 1e6, noise[corner]["nf"], color=colours[corner],
                  label=corner)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_ylim(0, None)
    axes.legend()
    save(figure, "noise_figure", CORNER_RUN)

    # Draw output against input power with the 1 dB point
    figure, axes = start("BISQ output power at 900 MHz, typical corner")
    pin, pout = compression["pin_dbm"], compression["pout_dbm"]
    axes.plot(pin, pout, "o-", color="black", label="into the 100 ohm load")
    linear = pout[np.argmin(pin)] + (pin - pin.min())
    axes.plot(pin, linear, "--", color="0.5", label="extrapolated from the weakest tone")
    axes.plot(compression["point_in"], compression["point_out"], "D", color="tab:red",
              markersize=8,
              label=f"1 dB compression, {compression['point_in']:.1f} dBm in,"
                    f" {compression['point_out']:.1f} dBm out")
    axes.set_xlabel("Input power available from 200 ohm (dBm)")
    axes.set_ylabel("Output power (dBm)")
    axes.legend()
    save(figure, "compression", TYPICAL_RUN)

    # Draw the bandwidth against Q code and mark the growing code
    figure, axes = start(f"BISQ -3 dB bandwidth against Q code, typical corner,"
                         f" frequency code {qcode['f_code']}")
    axes.semilogy(qcode["codes"], qcode["bandwidth_mhz"], "o-", color="black", markersize=3)
    axes.axvline(qcode["q_code"], color="tab:blue", linestyle="--",
                 label=f"trimmed Q code {qcode['q_code']}")
    if qcode["growing"] is not None:
        axes.axvline(qcode["growing"], color="tab:red",
                     label=f"resonance grows from Q code {qcode['growing']}")
    axes.set_xlabel("Q code")
    axes.set_ylabel("-3 dB bandwidth (MHz)")
    axes.legend()
    save(figure, "bandwidth_q", TYPICAL_RUN)

    # Draw the centre frequency against frequency code
    figure, axes = start("BISQ centre frequency against frequency code, trimmed Q code")
    codes = np.arange(16)
    for corner in CORNERS:
        run = fcode[corner]
        axes.plot(codes, run["centre_mhz"], "o-", color=colours[corner], markersize=3,
                  label=f"{corner} (Q {run['q_code']})")
        axes.plot(run["f_code"], run["centre_mhz"][run["f_code"]], "s", color=colours[corner],
                  markersize=8, markerfacecolor="none")
    axes.axhline(900, color="0.5", linestyle="--")
    axes.set_xlabel("Frequency code (squares mark the trimmed code)")
    axes.set_ylabel("Centre frequency (MHz)")
    axes.legend()
    save(figure, "centre_frequency", CORNER_RUN)

    # Draw the code step
    figure, axes = start("BISQ output while the Q code steps from 31 to 32, typical corner,"
                         " -50 dBm")
    axes.plot(codestep["time"] * 1e9, codestep["output"] * 1e3, color="0.6", linewidth=0.3,
              label="differential output")
    axes.plot(codestep["ends"] * 1e9, codestep["amplitude"] * 1e3, color="black",
              label="envelope")
    axes.axvline(codestep["step"] * 1e9, color="tab:red", linestyle="--",
                 label=f"q5 pin crosses mid-supply at {codestep['step'] * 1e9:.1f} ns")
    axes.set_ylim(top=1.5 * codestep["amplitude"].max() * 1e3)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output (mV)")
    axes.legend(loc="upper center", ncol=3)
    save(figure, "codestep", TYPICAL_RUN)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the BISQ datasheet curves")
    parser.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    try:
        print(f"plots: reading runs under {arguments.runs}")
        gain = gain_runs(arguments.runs)
        noise = noise_runs(arguments.runs)
        fcode = fcode_runs(arguments.runs)
        qcode = qcode_run(arguments.runs)
        compression = compression_run(arguments.runs)
        codestep = codestep_run(arguments.runs)
    except DataError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    text = tables(gain, noise, fcode, qcode, compression, codestep)
    summary = Path(arguments.runs) / "figures.md"
    summary.write_text(text)
    print(text)
    print(f"plots: wrote {summary}")
    draw(arguments.out, gain, noise, fcode, qcode, compression, codestep)
    return 0


if __name__ == "__main__":
    sys.exit(main())
