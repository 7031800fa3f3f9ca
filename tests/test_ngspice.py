import shutil
from pathlib import Path

import numpy as np
import pytest

from ramvsum.measure import MeasurementError, dft_phasor
from ramvsum.ngspice import SimulationError, read_values, read_wrdata, run_deck, run_text

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e3 * 1e-9


def response(frequency):
    return 1 / (1 + 2j * np.pi * frequency * TAU)


def copy_case(name, folder):
    shutil.copy(CASES / name, folder)
    return name


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    log = run_deck(copy_case("rc_filter.spice", folder), folder,
                   outputs=["rc_ac.txt", "rc_ac_named.txt", "rc_tran.txt"], allowed_measures=["late"])
    return folder, log


# runs

def test_run_sets_one_thread(rc_run):
    folder, log = rc_run
    assert (folder / ".spiceinit").read_text().strip() == "set num_threads=1"
    assert (folder / "rc_filter.spice.log").read_text() == log


def test_values_from_log(rc_run):
    values = read_values(rc_run[1], ["corner", "crossing"])
    assert values["corner"] == pytest.approx(1 / (2 * np.pi * TAU), rel=1e-5)
    assert 0 < values["crossing"] < 1e-6


def test_failed_measure_raises_unless_allowed(tmp_path):
    with pytest.raises(SimulationError, match="late"):
        run_deck(copy_case("rc_filter.spice", tmp_path), tmp_path)


def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "rc_noise.txt").write_text("1 2\n")
    with pytest.raises(SimulationError, match="rc_noise.txt"):
        run_deck(copy_case("rc_filter.spice", tmp_path), tmp_path,
                 outputs=["rc_noise.txt"], allowed_measures=["late"])


def test_netlist_error_raises(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(copy_case("bad_netlist.spice", tmp_path), tmp_path)


def test_exit_status_raises(tmp_path):
    deck = "exit status\nr1 a 0 1k\n.control\nset num_threads=1\necho done\nquit 3\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="exited with 3"):
        run_text(deck, tmp_path)


def test_noise_under_klu_raises(tmp_path):
    with pytest.raises(SimulationError, match="KLU"):
        run_deck(copy_case("rc_klu_noise.spice", tmp_path), tmp_path)


def test_missing_deck_and_folder_raise(tmp_path):
    with pytest.raises(SimulationError):
        run_deck("nothere.spice", tmp_path)
    with pytest.raises(SimulationError):
        run_deck("rc_filter.spice", tmp_path / "nothere")


def test_start_up_file_must_keep_one_thread(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    with pytest.raises(SimulationError, match="num_threads"):
        run_deck(copy_case("rc_filter.spice", tmp_path), tmp_path, allowed_measures=["late"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run_text("divider\nr1 a 0 1k\n.end\n", tmp_path)


# wrdata

def test_complex_wrdata(rc_run):
    folder = rc_run[0]
    frequency, vectors = read_wrdata(folder / "rc_ac.txt", ["v(a)", "v(b)"], complex_data=True)
    assert frequency == pytest.approx(np.linspace(1e5, 1e6, 5))
    assert vectors["v(a)"] == pytest.approx(np.ones(5))
    assert vectors["v(b)"] == pytest.approx(response(frequency), rel=1e-5)

    named, single = read_wrdata(folder / "rc_ac_named.txt", ["v(b)"], complex_data=True, single_scale=True)
    assert named == pytest.approx(frequency)
    assert single["v(b)"] == pytest.approx(vectors["v(b)"])


def test_transient_phasor_matches_ac(rc_run):
    time, vectors = read_wrdata(rc_run[0] / "rc_tran.txt", ["v(a)", "v(b)"])
    phasor = dft_phasor(time, vectors["v(b)"], 1e6, 12e-6, 3)
    expected = response(1e6) * np.exp(-0.5j * np.pi)
    assert abs(phasor) == pytest.approx(abs(expected), rel=1e-2)
    assert np.degrees(np.angle(phasor / expected)) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("text", [
    "1 2 1 3\n2 x 2 4\n",
    "1 2 1 3\n2 3 2\n",
    "1 2 1 3\n2 3 2 4 5\n",
    "1 2 1 3\n2 nan 2 4\n",
    "1 2 1 3\n2 3 2.5 4\n",
    "",
    "time v(b) time v(a)\n1 2 1 3\n",
])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_wrdata_with_header(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 3\n 1e-9 2 1e-9 4\n")
    time, vectors = read_wrdata(path, ["v(a)", "v(b)"])
    assert time == pytest.approx([0, 1e-9])
    assert vectors["v(b)"] == pytest.approx([3, 4])


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "nothere.txt", ["v(a)"])


# name = value lines

def test_read_values():
    log = "Doing analysis at TEMP = 27.000000\nzin = 4.99e+01,-2.36e-01\ngain = 2.5e-01\ngain = 0.25\n"
    values = read_values(log, ["zin", "gain"])
    assert values["zin"] == pytest.approx(49.9 - 0.236j)
    assert values["gain"] == pytest.approx(0.25)


@pytest.mark.parametrize("log", ["gain = 0.25\n", "phase = nan\n", "phase = 1.0\nphase = 2.0\n", "phase = 1.0x\n"])
def test_read_values_rejects(log):
    with pytest.raises(MeasurementError):
        read_values(log, ["phase"])
