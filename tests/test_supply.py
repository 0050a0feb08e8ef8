import shutil
import subprocess

import numpy as np
import pytest
from conftest import CASES, assert_failed, run_cli, uneven_time, write_wave

from measure import supply

DECK = CASES / "supply_resistor.cir"


def simulate(folder, deck_text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the supply measurement cannot be checked")
    (folder / "bench.cir").write_text(deck_text)
    process = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    assert (folder / "supply.dat").is_file()


def test_resistor_reads_180_ua(tmp_path):
    simulate(tmp_path, DECK.read_text())
    result = run_cli("supply", tmp_path, "--on-end", "5u", "--off-end", "10u")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["idd_ua"] == pytest.approx(180.0, rel=1e-4)
    assert figures["ipd_ua"] == pytest.approx(90.0, rel=1e-4)


def test_reversed_ammeter_fails(tmp_path):
    # the ammeter turned round gives a negative current, which must not pass as a figure
    simulate(tmp_path, DECK.read_text().replace("Vamm vdd_pin vdd_src 0", "Vamm vdd_src vdd_pin 0"))
    assert_failed(run_cli("supply", tmp_path, "--on-end", "5u", "--off-end", "10u"), "not positive")


def test_windows_not_swapped(tmp_path, run_module):
    t = uneven_time(20e-6, 50e-9)
    idd = np.where(t < 10e-6, 300e-6, 0.2e-6)
    write_wave(tmp_path / "supply.dat", {"time": t, "idd": idd})
    figures = run_module(supply, tmp_path, "--on-end", "9u", "--off-end", "20u").figures()
    assert figures["idd_ua"] == pytest.approx(300.0, rel=1e-6)
    assert figures["ipd_ua"] == pytest.approx(0.2, rel=1e-6)


def test_window_option(tmp_path, run_module):
    t = uneven_time(10e-6, 50e-9)
    idd = np.where(t < 8e-6, 100e-6, 200e-6)
    write_wave(tmp_path / "supply.dat", {"time": t, "idd": idd})
    figures = run_module(supply, tmp_path, "--on-end", "10u", "--off-end", "10u", "--window", "4u").figures()
    assert figures["idd_ua"] == pytest.approx(150.0, rel=1e-3)


def test_zero_current_fails(tmp_path, run_module):
    t = uneven_time(10e-6, 50e-9)
    write_wave(tmp_path / "supply.dat", {"time": t, "idd": np.where(t < 5e-6, 200e-6, 0.0)})
    assert_failed(run_module(supply, tmp_path, "--on-end", "5u", "--off-end", "10u"), "ipd_ua")


def test_short_run_fails(tmp_path, run_module):
    t = uneven_time(8e-6, 50e-9)
    write_wave(tmp_path / "supply.dat", {"time": t, "idd": np.full(t.size, 200e-6)})
    assert_failed(run_module(supply, tmp_path, "--on-end", "5u", "--off-end", "10u"), "does not hold")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("supply", tmp_path, "--on-end", "5u", "--off-end", "10u"), "supply.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "supply_garbled.dat", tmp_path / "supply.dat")
    assert_failed(run_cli("supply", tmp_path, "--on-end", "5u", "--off-end", "5u", "--window", "1u"), "line 4")


def test_missing_option_fails(tmp_path, run_module):
    t = uneven_time(10e-6, 50e-9)
    write_wave(tmp_path / "supply.dat", {"time": t, "idd": np.full(t.size, 200e-6)})
    assert_failed(run_module(supply, tmp_path, "--on-end", "5u"), "--off-end")


def test_no_run_folder_fails(clean_env):
    result = run_cli("supply", "", "--on-end", "5u", "--off-end", "10u")
    assert_failed(result, "SIGNOFF_DIR")
