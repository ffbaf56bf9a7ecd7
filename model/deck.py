# BISQ model decks

import os
import pathlib
import subprocess

from model.fit import FitError

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "bisq.osdi"
FIXTURE = ROOT / "benches" / "bisq_fixture.spice"

PARAMETERS = ("q_code", "f_code", "g_in", "c_in", "gm_in", "c_feed", "c_gd", "l_tank", "r_coil", "c_zero", "c_step", "g_loss",
              "g_unit", "c_unit", "v_sat", "gm_buffer", "g_out", "c_out",
              "noise_input", "noise_tank", "noise_unit")
INTEGERS = ("q_code", "f_code")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def environment():
    """What signoff sets for a command bench, which must all be there"""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def model_card(parameters, name="bisq_va"):
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise FitError(f"model parameters missing: {', '.join(missing)}")
    words = []
    for key in PARAMETERS:
        if key in INTEGERS:
            words.append(f"{key}={int(parameters[key])}")
        else:
            words.append(f"{key}={float(parameters[key]):.9e}")
    lines = [f".model {name} bisq"]
    for start in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[start:start + 4]))
    return "\n".join(lines) + "\n"


def model_top(parameters, vdd, temp, osdi=OSDI):
    """Title, OSDI load, the model card and a bisq subcircuit with the pins of the transistor level."""
    osdi = pathlib.Path(osdi)
    if not osdi.is_file():
        raise FitError(f"{osdi} is missing; build it with make model")
    return (f"* BISQ Verilog-A model in the bench fixture\n"
            f".control\npre_osdi {osdi}\n.endc\n"
            f".param vdd = {vdd}\n.temp {temp}\n"
            + model_card(parameters)
            + ".subckt bisq vdd vss in_p in_n out_p out_n ibias q5 q4 q3 q2 q1 q0 f3 f2 f1 f0\n"
            "nmodel in_p in_n out_p out_n bisq_va\n"
            "* the reference pin needs a DC path, which the model does not draw\n"
            "rbias ibias vss 10k noisy=0\n"
            ".ends bisq\n"
            f".include {FIXTURE}\n")


def log_errors(text, may_fail=()):
    """Error lines of an ngspice log, less the failed measures that a search expects."""
    errors = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if not (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered):
            continue
        words = lowered.split()
        if lowered.startswith("error: measure") and len(words) > 2 and words[2] in may_fail:
            continue
        errors.append(line.strip())
    return errors


def run_ngspice(deck, folder, name, may_fail=()):
    """Run one deck in batch mode; fail on a non-zero exit or an error line in its log."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    errors = log_errors(text, may_fail)
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise FitError(f"ngspice {name}: {detail}; see {log_path}")
    return text
