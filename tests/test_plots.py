"""Tests of the datasheet curve measurements"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["frequency", "gain_db", "phase_rad"]


def resonance(frequency, centre, quality):
    """Second-order bandpass, peak gain 1; a negative quality grows"""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    response = (s * w0 / abs(quality)) / (s ** 2 + s * w0 / quality + w0 ** 2)
    return 20 * np.log10(abs(response)), np.unwrap(np.angle(response))


def exact_edges(centre, quality, drop=3.0):
    detuning = np.sqrt(10 ** (drop / 10) - 1) / (2 * quality)
    middle = centre * np.sqrt(1 + detuning ** 2)
    return middle - centre * detuning, middle + centre * detuning


# Reading

def test_wrdata_columns_are_read_by_name():
    table = plots.read_table(CASES / "plots_wrdata.dat", COLUMNS)
    assert table["frequency"][2] == pytest.approx(900e6)
    assert table["gain_db"][3] == pytest.approx(16.031)
    assert table["phase_rad"][0] == pytest.approx(-0.12)


@pytest.mark.parametrize("name, says", [
    ("plots_garbled.dat", "fields"),
    ("plots_badnumber.dat", "not a number"),
    ("no_such_file.dat", "missing"),
])
def test_bad_wrdata_files_fail(name, says):
    with pytest.raises(plots.DataError, match=says):
        plots.read_table(CASES / name, COLUMNS)


def test_wrong_columns_fail():
    with pytest.raises(plots.DataError, match="columns"):
        plots.read_table(CASES / "plots_wrdata.dat", ["frequency", "phase_rad", "gain_db"])


def test_values_that_are_not_finite_fail(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text(" frequency gain_db\n 1 2\n 2 nan\n 3 4\n")
    with pytest.raises(plots.DataError, match="finite"):
        plots.read_table(path, ["frequency", "gain_db"])


def test_a_header_alone_fails(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text(" frequency gain_db\n")
    with pytest.raises(plots.DataError, match="too few"):
        plots.read_table(path, ["frequency", "gain_db"])


def test_the_last_printed_value_is_taken():
    assert plots.printed(CASES / "plots_run.log", "q_code") == 36
    assert plots.printed(CASES / "plots_run.log", "f_code") == 8


def test_a_value_never_printed_fails():
    with pytest.raises(plots.DataError, match="prints no value"):
        plots.printed(CASES / "plots_run.log", "trim_q")
    with pytest.raises(plots.DataError, match="missing"):
        plots.printed(CASES / "no_such.log", "q_code")


# Peak and bandwidth

def test_peak_between_grid_points():
    frequency = np.arange(700e6, 1100e6 + 1, 0.5e6)
    gain, _ = resonance(frequency, 901.23e6, 28)
    centre, top = plots.peak(frequency, gain)
    assert centre == pytest.approx(901.23e6, abs=20e3)
    assert top == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_higher_of_two(order):
    frequency = np.linspace(0, 10, 11)
    gain = np.array([0, 3, 1, 0, 0, 0, 0, 0, 1, 5, 0], dtype=float)[::order]
    centre, top = plots.peak(frequency, gain)
    assert centre == pytest.approx(9 if order == 1 else 1, abs=0.5)
    assert top >= 5


def test_peak_at_the_sweep_edge_fails():
    frequency = np.linspace(0, 10, 11)
    with pytest.raises(plots.DataError, match="edge"):
        plots.peak(frequency, frequency)
    with pytest.raises(plots.DataError, match="edge"):
        plots.peak(frequency, -frequency)


@pytest.mark.parametrize("quality", [7, 30])
def test_band_edges_of_a_known_resonance(quality):
    frequency = np.arange(700e6, 1100e6 + 1, 0.5e6)
    gain, _ = resonance(frequency, 900e6, quality)
    lower, upper = plots.band_edges(frequency, gain)
    expected_lower, expected_upper = exact_edges(900e6, quality)
    assert lower == pytest.approx(expected_lower, abs=0.1e6)
    assert upper == pytest.approx(expected_upper, abs=0.1e6)
    assert upper - lower == pytest.approx(900e6 / quality, rel=0.01)


def test_band_edges_at_another_drop():
    frequency = np.arange(700e6, 1100e6 + 1, 0.5e6)
    gain, _ = resonance(frequency, 900e6, 10)
    lower, upper = plots.band_edges(frequency, gain, drop=6.0)
    expected_lower, expected_upper = exact_edges(900e6, 10, drop=6.0)
    assert (lower, upper) == (pytest.approx(expected_lower, abs=0.1e6),
                              pytest.approx(expected_upper, abs=0.1e6))


def test_an_edge_outside_the_sweep_fails():
    frequency = np.arange(880e6, 1100e6 + 1, 0.5e6)
    gain, _ = resonance(frequency, 900e6, 10)
    with pytest.raises(plots.DataError, match="under"):
        plots.band_edges(frequency, gain)
    frequency = np.arange(700e6, 920e6 + 1, 0.5e6)
    gain, _ = resonance(frequency, 900e6, 10)
    with pytest.raises(plots.DataError, match="over"):
        plots.band_edges(frequency, gain)


def test_value_at_interpolates_and_stays_inside():
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([10.0, 20.0, 0.0])
    assert plots.value_at(x, y, 3.0) == pytest.approx(10.0)
    with pytest.raises(plots.DataError, match="outside"):
        plots.value_at(x, y, 4.5)


# Growth

@pytest.mark.parametrize("quality, grows", [(30, False), (-30, True), (300, False), (-300, True)])
def test_the_sense_of_the_phase_tells_growth(quality, grows):
    frequency = np.arange(700e6, 1100e6 + 1, 0.5e6)
    gain, phase = resonance(frequency, 903e6, quality)
    assert plots.is_growing(frequency, gain, phase) is grows


# Compression

POWERS = np.array([-60.0, -50.0, -40.0, -30.0, -20.0])
GAINS = np.array([20.0, 20.0, 19.5, 18.5, 17.0])


def test_compression_point_between_tones():
    point_in, point_out = plots.compression_point(POWERS, GAINS, POWERS + GAINS)
    assert point_in == pytest.approx(-35.0)
    assert point_out == pytest.approx(-16.0)


def test_compression_point_in_any_tone_order():
    order = [3, 0, 4, 2, 1]
    point_in, point_out = plots.compression_point(POWERS[order], GAINS[order],
                                                  (POWERS + GAINS)[order])
    assert (point_in, point_out) == (pytest.approx(-35.0), pytest.approx(-16.0))


def test_a_sweep_that_never_compresses_fails():
    with pytest.raises(plots.DataError, match="falls only"):
        plots.compression_point(POWERS, np.full(5, 20.0), POWERS + 20)


def test_repeated_tones_fail():
    with pytest.raises(plots.DataError, match="repeat"):
        plots.compression_point([-60, -40, -40], [20, 19.5, 18], [-40, -20.5, -22])


# Code step

def test_envelope_follows_an_amplitude_step():
    time = np.arange(0, 200e-9, 25e-12)
    amplitude = np.where(time < 100e-9, 1.0, 2.0)
    ends, envelope = plots.envelope(time, amplitude * np.sin(2 * np.pi * 900e6 * time), 45)
    assert ends[0] == pytest.approx(44 * 25e-12)
    assert envelope[ends < 99e-9] == pytest.approx(1.0, rel=0.01)
    assert envelope[ends > 102e-9] == pytest.approx(2.0, rel=0.01)


def test_envelope_needs_one_window():
    with pytest.raises(plots.DataError, match="fewer than one window"):
        plots.envelope(np.arange(10), np.arange(10), 45)


def test_rising_crossing_skips_a_fall():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    signal = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert plots.rising_crossing(time, signal, 0.9) == pytest.approx(3.5e-9)
    with pytest.raises(plots.DataError, match="never rises"):
        plots.rising_crossing(time[:4], signal[:4], 0.9)


# Whole script

def test_missing_runs_fail_with_the_folder_named(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "corners/spec/gain/tt" in error and "make datasheet-runs" in error


def test_a_garbled_run_file_fails_with_its_path(tmp_path, capsys):
    folder = tmp_path / "corners" / "spec" / "gain" / "tt"
    folder.mkdir(parents=True)
    (folder / "gain.dat").write_text((CASES / "plots_garbled.dat").read_text())
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "gain.dat" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_measurements_import_without_matplotlib():
    script = ("import sys; sys.path.insert(0, 'doc'); import plots; "
              "sys.exit('matplotlib' in sys.modules)")
    root = Path(__file__).resolve().parents[1]
    assert subprocess.run([sys.executable, "-c", script], cwd=root).returncode == 0
