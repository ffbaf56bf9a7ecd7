# BISQ model fit

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0


class FitError(Exception):
    pass


# SPICE numbers

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\s*",
                         text.lower())
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def coil_series(path):
    """Series resistance and inductance between the tank nodes of bisq_coil."""
    inside = False
    inductance = []
    resistance = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "bisq_coil":
                inside = True
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or len(words) < 4:
                continue
            name = words[0].lower()
            # the centre branch carries no differential current
            if name in ("l1", "l2"):
                inductance.append(spice_number(words[3]))
            elif name in ("r1", "r2"):
                resistance.append(spice_number(words[3]))
    if len(inductance) != 2 or len(resistance) != 2:
        raise FitError(f"{path}: bisq_coil needs l1, l2, r1 and r2, found "
                       f"{len(inductance)} inductors and {len(resistance)} resistors")
    return sum(resistance), sum(inductance)


def coil_resistance_at(path, resistance, temp):
    """Coil series resistance at temp, from bisq_coil's coefficient coil_tc about 27 C"""
    coefficients = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*\.param\s+coil_tc\s*=\s*(\S+)\s*", line, flags=re.IGNORECASE)
            if match:
                coefficients.append(spice_number(match.group(1)))
    if len(coefficients) != 1:
        raise FitError(f"{path}: needs one .param coil_tc, found {len(coefficients)}")
    return resistance * (1 + coefficients[0] * (temp - 27.0))


# ngspice wrdata tables

def read_wrdata(path, unused=None):
    """Scale and vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under the same name. Columns whose names match the
    pattern unused are dropped before the values are checked."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise FitError(f"{path}: no vectors")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise FitError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise FitError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns under "
                       f"{len(header)} names")
    if unused is not None:
        kept = [column for column, name in enumerate(header) if column == 0 or not unused.search(name)]
        header = [header[column] for column in kept]
        data = data[:, kept]
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return data[:, 0], vectors


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise FitError(f"no point at {target / 1e6:g} MHz on the grid")
    return values[index]


# small-signal tank

def coil_admittance(freq, resistance, inductance):
    return 1.0 / (resistance + 2j * np.pi * np.asarray(freq) * inductance)


def parallel_coil(freq, resistance, inductance):
    """Loss conductance and inductance of the parallel equivalent of a series coil."""
    omega = 2 * np.pi * freq
    magnitude = resistance ** 2 + (omega * inductance) ** 2
    return resistance / magnitude, magnitude / (omega ** 2 * inductance)


def fit_transconductance(freq, tank_gain, resistance, inductance):
    """Input transconductance and its feedforward capacitance from the tank's response, with the coil known.

    The pair drives gm - j w c_feed into the tank, the feedforward being its gate-drain
    capacitance, so (gm - j w c_feed) / H = Y_coil + G + j w C is linear in gm, c_feed, G and C."""
    freq = np.asarray(freq, dtype=float)
    inverse = 1.0 / np.asarray(tank_gain)
    if len(freq) < 5:
        raise FitError("the transconductance fit needs at least 5 frequencies")
    coil = coil_admittance(freq, resistance, inductance)
    omega = 2 * np.pi * freq
    count = len(freq)
    matrix = np.zeros((2 * count, 4))
    target = np.concatenate([coil.real, coil.imag])
    matrix[:count, 0] = inverse.real
    matrix[:count, 1] = omega * inverse.imag
    matrix[:count, 2] = -1.0
    matrix[count:, 0] = inverse.imag
    matrix[count:, 1] = -omega * inverse.real
    matrix[count:, 3] = -omega
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    gm, c_feed = float(solution[0]), float(solution[1])
    if gm <= 0:
        raise FitError(f"transconductance of the wrong sign ({gm * 1e3:.4g} mS)")
    fitted = matrix @ solution
    residual = float(np.max(np.abs(fitted - target)) / np.max(np.abs(coil)))
    return gm, c_feed, residual


def tank_admittance(gm, tank_gain, freq, resistance, inductance):
    """Admittance across the tank, less the coil, at one frequency."""
    return gm / tank_gain - coil_admittance(freq, resistance, inductance)


def peak_and_bandwidth(freq, gain):
    """Peak frequency and -3 dB bandwidth of a magnitude response, edges interpolated."""
    freq = np.asarray(freq, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(gain)))
    peak = int(np.argmax(level))
    edge = level[peak] - 3.0
    below = np.nonzero(level[:peak] < edge)[0]
    above = np.nonzero(level[peak:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise FitError("a -3 dB edge lies outside the sweep")
    low = int(below[-1])
    high = peak + int(above[0])
    f_low = np.interp(edge, [level[low], level[low + 1]], [freq[low], freq[low + 1]])
    f_high = np.interp(edge, [level[high], level[high - 1]], [freq[high], freq[high - 1]])
    return float(freq[peak]), float(f_high - f_low)


def fit_line(codes, values):
    """Slope, intercept and largest residual of a straight line through the points."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(codes) < 2 or len(np.unique(codes)) < 2:
        raise FitError("a line needs two distinct codes")
    if len(codes) != len(values):
        raise FitError("codes and values differ in length")
    slope, intercept = np.polyfit(codes, values, 1)
    residual = float(np.max(np.abs(values - (slope * codes + intercept))))
    return float(slope), float(intercept), residual


# input and buffer

def input_admittance(freq, source, pins, r_source, c_coupling):
    """Admittance of each input pin to ground, from the source EMF and the pin voltage.

    Both coupling capacitors lie in series with the differential source."""
    omega = 2 * np.pi * freq
    impedance = r_source + 2.0 / (1j * omega * c_coupling)
    current = (source - pins) / impedance
    per_pin = 2.0 * current / pins
    return float(per_pin.real), float(per_pin.imag / omega)


def fit_miller(freq, tank_gains, pin_admittances):
    """Gate-drain capacitance and the rest of each pin's admittance, from several Q codes.

    Each pin draws Y0 + j w c_gd (1 + H), H being the tank's gain from the pins, because the
    drains are crossed. Returns the conductance and capacitance of Y0, c_gd and the largest
    residual, relative to the largest pin admittance."""
    omega = 2 * np.pi * freq
    swing = 1j * omega * (1 + np.asarray(tank_gains, dtype=complex))
    pins = np.asarray(pin_admittances, dtype=complex)
    if len(pins) < 2 or len(pins) != len(swing):
        raise FitError("the Miller fit needs a pin admittance and a tank gain at two codes or more")
    count = len(pins)
    scale = float(np.max(np.abs(swing)))
    matrix = np.zeros((2 * count, 3))
    matrix[:count, 0] = 1.0
    matrix[count:, 1] = 1.0
    matrix[:count, 2] = swing.real / scale
    matrix[count:, 2] = swing.imag / scale
    target = np.concatenate([pins.real, pins.imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - target)) / np.max(np.abs(pins)))
    return float(solution[0]), float(solution[1] / omega), float(solution[2] / scale), residual


def fit_buffer(freq, gain_first, gain_second, r_first, r_second, c_load):
    """Buffer transconductance and output admittance of each side, from two loads.

    Each side drives half the differential load resistance and its own c_load."""
    omega = 2 * np.pi * freq
    load_first = 2.0 / r_first + 1j * omega * c_load
    load_second = 2.0 / r_second + 1j * omega * c_load
    difference = 1.0 / gain_first - 1.0 / gain_second
    if abs(difference) == 0:
        raise FitError("the two loads give the same buffer gain")
    gm = abs((load_first - load_second) / difference)
    if (load_first - load_second).real / difference.real <= 0:
        raise FitError("buffer gain does not fall with a heavier load")
    output = gm / gain_first - load_first
    g_out = float(output.real)
    c_out = float(output.imag / omega)
    # gain at the second load from the fitted parts, against the measured one
    predicted = gm / (output + load_second)
    residual = abs(20 * math.log10(abs(predicted) / abs(gain_second)))
    return gm, g_out, c_out, residual


# noise

NOISE_PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")


def device_noise(names, values):
    """Output noise power of each device from one row of ngspice's per-device noise vectors.

    Returns the device path and its power; the parts of each device are skipped."""
    devices = {}
    for name, value in zip(names, values):
        if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
            continue
        if NOISE_PARTS.search(name):
            continue
        path = name[len("onoise") + 1:]
        devices[path] = devices.get(path, 0.0) + float(value) ** 2
    if not devices:
        raise FitError("no per-device noise vectors")
    return devices


def input_instances(netlist, subckt="bisq_core", pins=("in_p", "in_n")):
    """Instances of a subcircuit that touch the input pins."""
    found = []
    inside = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = len(words) > 1 and words[1] == subckt
                continue
            if head == ".ends":
                inside = False
                continue
            if inside and head[0] in "xmr" and any(word in pins for word in words[1:4]):
                found.append(head)
    if not found:
        raise FitError(f"{netlist}: no instance of {subckt} touches {', '.join(pins)}")
    return found


def split_noise(devices, total, instances, prefix="xdut.xcore."):
    """Share of the output noise power that comes from the listed input instances."""
    summed = sum(devices.values())
    if abs(summed - total) > 0.02 * total:
        raise FitError(f"device noise adds up to {summed:.4g} V^2/Hz against {total:.4g} in all")
    marks = tuple(f".{prefix}{name}." for name in instances)
    share = 0.0
    matched = 0
    for path, power in devices.items():
        if any(("." + path + ".").find(mark) >= 0 for mark in marks):
            share += power
            matched += 1
    if matched == 0:
        raise FitError("no noise vector belongs to an input instance")
    return share / summed


def integrate_noise(freq, density):
    """Integral of a noise density (per root hertz) squared, trapezoidal."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise FitError("noise needs at least two rising frequencies")
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))


def dynamic_range_db(p1db_dbm, input_noise_v2, r_source, bandwidth):
    """Compression point over the input-referred noise power, the source's own noise at 290 K included.

    input_noise_v2 is the integrated EMF noise of the circuit alone."""
    emf = input_noise_v2 + 4 * BOLTZMANN * T_SOURCE * r_source * bandwidth
    noise_dbm = 10 * math.log10(emf / (4 * r_source) / 1e-3)
    return p1db_dbm - noise_dbm, noise_dbm


# large signal

def tone_phasor(time, signal, freq):
    """Complex amplitude of one tone over samples that span a whole number of its cycles."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 16 or len(time) != len(signal):
        raise FitError("too few samples for a tone")
    step = np.diff(time)
    if np.any(step <= 0) or np.max(np.abs(step - step.mean())) > 1e-6 * step.mean():
        raise FitError("samples are not evenly spaced")
    cycles = freq * (time[-1] - time[0] + step.mean())
    if abs(cycles - round(cycles)) > 1e-3:
        raise FitError(f"window holds {cycles:.4f} cycles of {freq / 1e6:g} MHz")
    phase = 2 * np.pi * freq * time
    return 2 * complex(np.mean(signal * np.cos(phase)), -np.mean(signal * np.sin(phase)))


def window_phasor(time, signal, freq, start, stop):
    """Complex amplitude of one tone over the samples from start up to, not including, stop."""
    time = np.asarray(time, dtype=float)
    half_step = 0.5 * float(np.min(np.diff(time))) if len(time) > 1 else 0.0
    window = (time >= start - half_step) & (time < stop - half_step)
    return tone_phasor(time[window], np.asarray(signal)[window], freq)


def tanh_describing(x, points=256):
    """Fundamental of tanh(x sin t) over x, so 1 for small x and 4/(pi x) for large."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    angle = (np.arange(points) + 0.5) * 2 * np.pi / points
    result = np.ones_like(x)
    big = x > 1e-6
    wave = np.tanh(np.outer(x[big], np.sin(angle)))
    result[big] = 2 * np.mean(wave * np.sin(angle), axis=1) / x[big]
    return result


def tank_amplitude(drive, admittance, array_g, v_sat):
    """Tank amplitude of the model for a transconductor current amplitude drive.

    admittance is the small-signal tank admittance with the array in it, array_g the
    array's small-signal conductance (q times the unit). v_sat may be an array."""
    v_sat = np.asarray(v_sat, dtype=float)
    low = np.zeros_like(v_sat)
    high = np.full_like(v_sat, drive / abs(admittance))
    for _ in range(60):
        middle = 0.5 * (low + high)
        total = admittance + array_g * (1 - tanh_describing((middle / v_sat).ravel()).reshape(middle.shape))
        over = middle * np.abs(total) > drive
        high = np.where(over, middle, high)
        low = np.where(over, low, middle)
    amplitude = 0.5 * (low + high)
    return float(amplitude) if amplitude.ndim == 0 else amplitude


def model_drop_db(drive, admittance, array_g, v_sat):
    amplitude = tank_amplitude(drive, admittance, array_g, v_sat)
    return 20 * np.log10(drive / abs(admittance) / amplitude)


def fit_vsat(drives, drops, admittance, array_g):
    """tanh constant that best gives the measured gain drops, and the largest error in dB."""
    if len(drives) != len(drops) or not drives:
        raise FitError("the V_sat fit needs one drop for each drive")
    if array_g <= 0:
        raise FitError("the array conductance must be positive for a V_sat fit")
    if max(drops) <= 0.02:
        raise FitError(f"gain drops of at most {max(drops):.3f} dB are too small to fit V_sat")

    def error(v_sat):
        return np.max([np.abs(model_drop_db(drive, admittance, array_g, v_sat) - drop)
                       for drive, drop in zip(drives, drops)], axis=0)

    grid = np.geomspace(1e-3, 10.0, 241)
    best = int(np.argmin(error(grid)))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    # golden-section search in the bracket
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if error(first) < error(second):
            high = second
        else:
            low = first
    v_sat = float(0.5 * (low + high))
    return v_sat, float(error(v_sat))


def one_db_point(powers, gains):
    """Input power where the gain first falls 1 dB below that of the lowest power, by interpolation."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(powers) < 3 or len(powers) != len(gains) or np.any(np.diff(powers) <= 0):
        raise FitError("the 1 dB point needs rising powers, each with a gain")
    drop = gains[0] - gains
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        raise FitError(f"gain falls only {drop.max():.2f} dB up to {powers[-1]:g} dBm")
    index = int(above[0])
    if index == 0:
        raise FitError("gain is already 1 dB down at the lowest power")
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(powers[index - 1] + fraction * (powers[index] - powers[index - 1]))


def emf_amplitude(power_dbm, r_source):
    """Peak EMF of a source whose available power is power_dbm."""
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (power_dbm / 10))


# log figures

def read_figures(text, names):
    """Values printed as 'name = number' by ngspice; each name must appear."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if not matches:
            raise FitError(f"{name} is missing from the log")
        try:
            values[name] = float(matches[-1])
        except ValueError:
            raise FitError(f"{name} = {matches[-1]} is not a number") from None
    return values
