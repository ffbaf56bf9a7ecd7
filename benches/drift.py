#!/usr/bin/env python3
# BISQ drift bench

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# import the model package, not the model bench beside this script
sys.path[0] = str(ROOT)

from model.deck import environment, run_ngspice  # noqa: E402
from model.fit import FitError  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
WINDOW_COLD, WINDOW_HOT = 7.0, 47.0
WINDOW_LOW, WINDOW_HIGH = 1.71, 1.89
WINDOW = (("cold_low", WINDOW_COLD, WINDOW_LOW), ("cold_high", WINDOW_COLD, WINDOW_HIGH),
          ("hot_low", WINDOW_HOT, WINDOW_LOW), ("hot_high", WINDOW_HOT, WINDOW_HIGH),
          ("cold", WINDOW_COLD, TRIM_VDD), ("hot", WINDOW_HOT, TRIM_VDD),
          ("low", TRIM_TEMP, WINDOW_LOW), ("high", TRIM_TEMP, WINDOW_HIGH))
TRIM_MEASURES = ("s_gpk", "s_fpk", "s_flo", "s_fhi", "s_pha", "s_phb")
EDGE_MEASURES = ("a_flo", "a_fhi")
HELD_FIGURES = ("gain_db", "bw_signed_mhz", "flatness_db", "centre_mhz", "centre_error_mhz",
                "q_unstable", "q_margin_codes")
SAVES = ".save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n)\n"

# datasheet sweep, outside the sign-off, and the limits that a held point must meet
SWEEP_TEMPS = tuple(sorted(set(range(-40, 86, 5)) | {int(TRIM_TEMP)}))
SWEEP_SUPPLIES = tuple(round(1.62 + 0.03 * step, 2) for step in range(13))
HOLD_LIMITS = {"bw_signed_mhz": (0.0, 36.0), "flatness_db": (None, 3.0), "gain_db": (10.0, None),
               "centre_error_mhz": (None, 8.0), "q_margin_codes": (1.0, None)}

# Held band between the flatness edge and the bandwidth row
BAND_LOW_MHZ, BAND_HIGH_MHZ = 28.3, 36.0

# Largest amounts by which a sample's rise and fall exceeded the nominal part's in the
# ten-sample runs at tt (1.15 and 0.47 MHz, both in sample 2), rounded up
SAMPLE_RISE_MHZ, SAMPLE_FALL_MHZ = 1.2, 0.5


class DriftError(Exception):
    pass


def say(text):
    print(f"drift: {text}", flush=True)


def retarget(header, temp, vdd):
    """The corner's header with its own temperature and supply replaced."""
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", header, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text,
                             flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise DriftError(f"header holds {temps} .temp and {supplies} vdd lines, expected one of each")
    return text if text.endswith("\n") else text + "\n"


def read_figures(text, names):
    """Values printed as 'name = number'; each must appear and be finite."""
    values = {}
    for name in names:
        matches = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text, flags=re.MULTILINE)
        if not matches:
            raise DriftError(f"{name} is missing from the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise DriftError(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(value):
            raise DriftError(f"{name} is {matches[-1]}")
        values[name] = value
    return values


def worst_bandwidth(values):
    """Widest signed bandwidth, or the strongest growth where any point grows."""
    values = list(values)
    if not values:
        raise DriftError("no bandwidth to judge")
    growing = [value for value in values if value < 0]
    return min(growing) if growing else max(values)


def window_worst(points):
    """Worst of each figure over the held points, by the direction that its row judges."""
    if not points:
        raise DriftError("no held point to judge")
    for name, figures in points.items():
        missing = [figure for figure in HELD_FIGURES if figure not in figures]
        if missing:
            raise DriftError(f"{name} lacks {', '.join(missing)}")
        bad = [figure for figure in HELD_FIGURES if not math.isfinite(figures[figure])]
        if bad:
            raise DriftError(f"{name} has no finite {', '.join(bad)}")
    held = list(points.values())
    return {
        "window_bw_mhz": worst_bandwidth(figures["bw_signed_mhz"] for figures in held),
        "window_flatness_db": max(figures["flatness_db"] for figures in held),
        "window_gain_db": min(figures["gain_db"] for figures in held),
        "window_centre_error_mhz": max(figures["centre_error_mhz"] for figures in held),
        "window_q_margin_codes": min(figures["q_margin_codes"] for figures in held),
    }


def window_budget(target, step, trim_bw, held_bws, spread_rise=SAMPLE_RISE_MHZ, spread_fall=SAMPLE_FALL_MHZ):
    """Budget of the held band at one process corner, in MHz

    A trim lands within half a Q step of its target, the held bandwidth then rises to its
    widest and falls to its narrowest point in the window, and mismatch adds to both. The
    room at each edge is what the band leaves with the trim at the far end of its step.
    """
    held = list(held_bws)
    if not held:
        raise DriftError("no held bandwidth for the budget")
    if step <= 0 or not math.isfinite(step):
        raise DriftError(f"no Q step at the trim ({step:g} MHz)")
    if any(value <= 0 for value in held) or trim_bw <= 0:
        raise DriftError("a held point grows, so the band has no budget")
    rise = max(held) - trim_bw
    fall = trim_bw - min(held)
    return {
        "budget_step_mhz": step,
        "budget_rise_mhz": rise,
        "budget_fall_mhz": fall,
        "budget_spread_mhz": spread_rise + spread_fall,
        "budget_sum_mhz": step + max(rise, 0.0) + max(fall, 0.0) + spread_rise + spread_fall,
        "budget_band_mhz": BAND_HIGH_MHZ - BAND_LOW_MHZ,
        "budget_room_high_mhz": BAND_HIGH_MHZ - (target + step / 2 + max(rise, 0.0) + spread_rise),
        "budget_room_low_mhz": (target - step / 2 - max(fall, 0.0) - spread_fall) - BAND_LOW_MHZ,
    }


def failed_rows(figures):
    """Rows of the ac bench that a held point misses, by figure name"""
    missed = []
    for name, (low, high) in HOLD_LIMITS.items():
        if name not in figures or not math.isfinite(figures[name]):
            raise DriftError(f"held point lacks {name}")
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(name)
    return missed


def held_range(points, centre):
    """Widest run of swept values around the trim value over which every row holds

    points maps each swept value to its figures. Returns the lowest and highest values of
    the run that holds the trim value, and the rows missed just outside each end (empty
    where the sweep itself ends).
    """
    values = sorted(points)
    if centre not in points:
        raise DriftError(f"the sweep does not hold the trim point {centre:g}")
    if failed_rows(points[centre]):
        raise DriftError(f"the trim point {centre:g} itself misses {', '.join(failed_rows(points[centre]))}")
    index = values.index(centre)
    low = high = index
    while low > 0 and not failed_rows(points[values[low - 1]]):
        low -= 1
    while high < len(values) - 1 and not failed_rows(points[values[high + 1]]):
        high += 1
    below = failed_rows(points[values[low - 1]]) if low > 0 else []
    above = failed_rows(points[values[high + 1]]) if high < len(values) - 1 else []
    return values[low], values[high], below, above


def point_figures(name, figures):
    return [(f"bw_{name}_mhz", figures["bw_signed_mhz"]), (f"flatness_{name}_db", figures["flatness_db"]),
            (f"gain_{name}_db", figures["gain_db"]), (f"centre_{name}_mhz", figures["centre_mhz"]),
            (f"centre_error_{name}_mhz", figures["centre_error_mhz"]),
            (f"q_unstable_{name}", figures["q_unstable"]), (f"q_margin_{name}_codes", figures["q_margin_codes"])]


# decks

def circuit(env, title, temp, vdd):
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    return (f"* {title}\n"
            + retarget(header, temp, vdd)
            + f".include {env['SIGNOFF_NETLIST']}\n"
            + f".include {ROOT}/spice/bisq_coil.spice\n"
            + f".include {ROOT}/spice/bisq_leads.spice\n"
            + f".include {ROOT}/spice/bisq.spice\n"
            + f".include {ROOT}/benches/bisq_fixture.spice\n"
            + "vin src 0 dc 0 ac 1\nvcm src_cm 0 0\n" + SAVES)


def trim(env, folder):
    deck = (circuit(env, f"BISQ drift trim at {env['SIGNOFF_CORNER']}", TRIM_TEMP, TRIM_VDD)
            + ".control\nset num_threads=1\n"
            + f".include {ROOT}/benches/trim.ctl\n"
            + "print trim_q trim_f trim_f_bracketed trim_sbw trim_q_step trim_target\n.endc\n.end\n")
    text = run_ngspice(deck, folder, "trim", may_fail=TRIM_MEASURES)
    return read_figures(text, ("trim_q", "trim_f", "trim_f_bracketed", "trim_sbw", "trim_q_step", "trim_target"))


def held_control(q_code, f_code, vdd):
    codes = "".join(f"alter vq{bit} dc = {((q_code >> bit) & 1) * vdd:g}\n" for bit in range(6))
    codes += "".join(f"alter vf{bit} dc = {((f_code >> bit) & 1) * vdd:g}\n" for bit in range(4))
    return (".control\nset num_threads=1\n"
            + f"setplot const\nlet held_q = {q_code}\n"
            + codes
            + f".include {ROOT}/benches/response.ctl\n"
            # Sign the bandwidth by the margin search's own phase test at the held code, so that
            # a growing resonance is never read as a narrow one.
            + "let h_phase = cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))\n"
            + "let h_pha = 0\nlet h_phb = 0\n"
            + "let h_fa = a_fpk - 4e6\nlet h_fb = a_fpk + 4e6\n"
            + "meas ac h_pha find h_phase at=$&h_fa\nmeas ac h_phb find h_phase at=$&h_fb\n"
            + "let bw_signed_mhz = bw_mhz\nset held_grows = 0\n"
            + "if h_phb > h_pha\n  let bw_signed_mhz = -bw_mhz\n  set held_grows = 1\nend\n"
            + "print gain_db bw_signed_mhz flatness_db centre_mhz centre_error_mhz\n"
            + "setplot const\nlet margin_lo = held_q\nlet margin_hi = 64\n"
            + "if $held_grows = 1\n  let margin_lo = -1\n  let margin_hi = held_q\nend\n"
            + f".include {ROOT}/benches/margin.ctl\n"
            + "let q_margin_codes = q_unstable - held_q\n"
            + "print q_unstable q_margin_codes\n.endc\n")


def hold(env, folder, name, temp, vdd, q_code, f_code):
    deck = (circuit(env, f"BISQ drift held at {env['SIGNOFF_CORNER']} {name}", temp, vdd)
            + held_control(q_code, f_code, vdd) + ".end\n")
    text = run_ngspice(deck, folder, f"held_{name}", may_fail=EDGE_MEASURES)
    return read_figures(text, HELD_FIGURES)


def tag(value):
    """A swept value as it can stand in a figure's name (-40 as m40, 1.62 as 1p62)"""
    return f"{value:g}".replace("-", "m").replace(".", "p")


def sweep(env, folder, q_code, f_code):
    """Hold the codes over temperature at the window's two supplies and over supply at its
    two temperatures, for the datasheet; a range holds only where it holds at both"""
    rows = []
    for label, unit, values, edges, centre in (("temp", "c", SWEEP_TEMPS, (WINDOW_LOW, WINDOW_HIGH), int(TRIM_TEMP)),
                                               ("vdd", "v", SWEEP_SUPPLIES, (WINDOW_COLD, WINDOW_HOT), TRIM_VDD)):
        ranges = []
        for edge in edges:
            points = {}
            for value in values:
                temp, vdd = (float(value), edge) if label == "temp" else (edge, value)
                name = f"{label}_{tag(value)}_at_{tag(edge)}"
                points[value] = hold(env, folder, name, temp, vdd, q_code, f_code)
                say(f"swept {label} {value:g} at {edge:g}: bandwidth {points[value]['bw_signed_mhz']:.2f} MHz, "
                    f"centre error {points[value]['centre_error_mhz']:g} MHz")
                for figure_name, figure in (("bw", "bw_signed_mhz"), ("flatness", "flatness_db"), ("gain", "gain_db"),
                                            ("centre_error", "centre_error_mhz"), ("q_margin", "q_margin_codes")):
                    rows.append((f"sweep_{name}_{figure_name}", points[value][figure]))
            # grow the range outward from the window's middle
            low, high, below, above = held_range(points, centre)
            ranges.append((low, high, below, above))
            say(f"at {edge:g}, every row holds from {low:g} to {high:g} ({label}); missed beyond: "
                f"{', '.join(below) or 'end of sweep'} below, {', '.join(above) or 'end of sweep'} above")
        low = max(entry[0] for entry in ranges)
        high = min(entry[1] for entry in ranges)
        rows += [(f"hold_{label}_low_{unit}", low), (f"hold_{label}_high_{unit}", high)]
        say(f"every row holds from {low:g} to {high:g} ({label}) at both edges of the window")
    for name, value in rows:
        print(f"{name} = {value:.6g}")


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    own = ("corner", float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))

    # trim at the middle of the window
    say(f"corner {corner}, trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
    trimmed = trim(env, folder)
    q_code, f_code = int(round(trimmed["trim_q"])), int(round(trimmed["trim_f"]))
    trim_bw = trimmed["trim_sbw"] / 1e6
    say(f"trimmed codes q {q_code} f {f_code}, signed bandwidth {trim_bw:.2f} MHz")

    # hold the codes at the window's corners and edges, the trim point and the corner's own point
    points = {}
    for name, temp, vdd in WINDOW + (("trim", TRIM_TEMP, TRIM_VDD), own):
        points[name] = hold(env, folder, name, temp, vdd, q_code, f_code)
        say(f"{name} at {temp:g} C and {vdd:g} V, bandwidth {points[name]['bw_signed_mhz']:.2f} MHz, "
            f"centre {points[name]['centre_mhz']:g} MHz, first growing code {points[name]['q_unstable']:g}")
    window = window_worst({name: points[name] for name, _, _ in WINDOW})

    print(f"figures from codes trimmed at {TRIM_TEMP:g} C and {TRIM_VDD:g} V at {corner}, held")
    figures = [("q_code", q_code), ("f_code", f_code), ("f_bracketed", trimmed["trim_f_bracketed"]),
               ("trim_bw_mhz", trim_bw), ("trim_target_mhz", trimmed["trim_target"] / 1e6)]
    for name in points:
        figures += point_figures(name, points[name])
    figures += list(window.items())
    held_centres = [points[name]["centre_mhz"] for name, _, _ in WINDOW]
    figures += [("window_centre_drift_mhz", max(abs(centre - points["trim"]["centre_mhz"]) for centre in held_centres))]

    # budget of the held band at this process
    try:
        budget = window_budget(trimmed["trim_target"] / 1e6, trimmed["trim_q_step"] / 1e6, trim_bw,
                               [points[name]["bw_signed_mhz"] for name, _, _ in WINDOW])
    except DriftError as error:
        say(f"note: no budget, because {error}")
    else:
        figures += list(budget.items())
        say(f"budget {budget['budget_sum_mhz']:.2f} of {budget['budget_band_mhz']:.2f} MHz: step "
            f"{budget['budget_step_mhz']:.2f}, rise {budget['budget_rise_mhz']:.2f}, fall "
            f"{budget['budget_fall_mhz']:.2f}, spread {budget['budget_spread_mhz']:.2f}; room "
            f"{budget['budget_room_low_mhz']:.2f} low and {budget['budget_room_high_mhz']:.2f} high")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if trimmed["trim_f_bracketed"] != 1:
        say("note: the frequency search did not bracket 900 MHz, so the codes are at the end of the bank")
    if "--sweep" in sys.argv[1:]:
        sweep(env, folder, q_code, f_code)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, FitError, OSError, KeyError, ValueError) as error:
        print(f"drift: FAILED: {error}", flush=True)
        sys.exit(1)
