import shutil

import numpy as np
import pytest
from conftest import CASES, assert_failed, run_cli, write_wave
from scipy.optimize import brentq

from measure import loop
from measure.loop import loop_gain, margins
from measure.waveform import MeasureError

FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


def impedance_ratio(f):
    """An arbitrary complex Zr/Zf seen at the break point."""
    return 0.3 * (1 + 1j * f / 5e6) / (1 + 1j * f / 50e6)


def write_loop(path, gain, frequency=FREQUENCY):
    """Return ratios of a loop with gain T broken where the impedance ratio is n = Zr/Zf.

    Voltage injection returns Tv = T (1 + n) + n and current injection Ti = T (1 + 1/n) + 1/n,
    so that (Tv Ti - 1) / (Tv + Ti + 2) is T exactly and any error is the measurement's own.
    """
    n = impedance_ratio(frequency)
    tv = gain * (1 + n) + n
    ti = gain * (1 + 1 / n) + 1 / n
    write_wave(path, {"frequency": frequency, "tv_re": tv.real, "tv_im": tv.imag, "ti_re": ti.real, "ti_im": ti.imag})


def poles(f, a0, *corners):
    return a0 / np.prod([1 + 1j * f / corner for corner in corners], axis=0)


def analytic_margin(a0, *corners):
    magnitude = lambda f: abs(poles(f, a0, *corners)) - 1
    crossover = brentq(magnitude, 1.0, 1e9, xtol=1e-6)
    return 180 - sum(np.degrees(np.arctan(crossover / corner)) for corner in corners), crossover


def resonant(f, worst_at):
    """Dominant pole with a 25 dB resonance, so |T| crosses 1 three times; extra phase lag near worst_at."""
    x = np.log10(f)
    level = 60 - 10 * np.log10(1 + (f / 100) ** 2) + 25 * np.exp(-(((x - 5.8) / 0.15) ** 2))
    phase = -np.degrees(np.arctan(f / 100)) - 30 - 25 * np.exp(-(((x - np.log10(worst_at)) / 0.1) ** 2))
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase)), level, phase


def resonant_crossings(worst_at):
    level = lambda x: resonant(10 ** x, worst_at)[1]
    grid = np.linspace(0, 9, 9001)
    signs = np.sign(level(grid))
    found = []
    for index in np.flatnonzero(signs[:-1] != signs[1:]):
        x = brentq(level, grid[index], grid[index + 1], xtol=1e-9)
        found.append((180 + resonant(10 ** x, worst_at)[2], 10 ** x))
    return found


def test_formula_recovers_gain():
    f = FREQUENCY
    gain = poles(f, 1000, 1e3, 2e6)
    n = impedance_ratio(f)
    assert np.allclose(loop_gain(gain * (1 + n) + n, gain * (1 + 1 / n) + 1 / n), gain, rtol=1e-9)


@pytest.mark.parametrize("a0, corners", [
    (1000, (1e3, 2e6)),
    (3000, (300, 1e6)),
    (2000, (1e3, 3e5, 5e6)),
])
def test_known_loop(tmp_path, run_module, a0, corners):
    expected, crossover = analytic_margin(a0, *corners)
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, a0, *corners))
    write_loop(tmp_path / "loop_a2.dat", poles(FREQUENCY, 10000, 10, 3e6))
    result = run_module(loop, tmp_path)
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["pm_a1_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["fc_a1_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["t0_a1_db"] == pytest.approx(20 * np.log10(abs(poles(1.0, a0, *corners))), abs=0.01)
    assert figures["pm_a2_deg"] == pytest.approx(analytic_margin(10000, 10, 3e6)[0], abs=0.5)


def test_negative_margin_is_unwrapped(tmp_path):
    # three equal poles pass -180 deg before the crossover, so the margin is negative, not near 360
    expected, _ = analytic_margin(100, 1e4, 1e4, 1e4)
    assert expected < -20
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 100, 1e4, 1e4, 1e4))
    write_loop(tmp_path / "loop_a2.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    result = run_cli("loop", tmp_path)
    assert result.code == 0, result.err
    assert result.figures()["pm_a1_deg"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_worst_of_several_crossings(tmp_path, run_module, worst_at):
    probe = resonant_crossings(1e5)
    first, last = probe[0][1], probe[-1][1]
    crossings = resonant_crossings(first if worst_at == "first" else last)
    assert len(crossings) == 3
    worst = min(crossings)
    assert worst == (crossings[0] if worst_at == "first" else crossings[-1])
    assert max(crossings)[0] - worst[0] > 15

    write_loop(tmp_path / "loop_a1.dat", resonant(FREQUENCY, worst[1])[0])
    write_loop(tmp_path / "loop_a2.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    figures = run_module(loop, tmp_path).figures()
    assert figures["pm_a1_deg"] == pytest.approx(worst[0], abs=0.5)
    assert figures["fc_a1_mhz"] == pytest.approx(worst[1] / 1e6, rel=0.01)


def test_inverted_loop_fails(tmp_path, run_module):
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    write_loop(tmp_path / "loop_a2.dat", -poles(FREQUENCY, 1000, 1e3, 2e6))
    assert_failed(run_module(loop, tmp_path), "loop_a2", "phase")


def test_no_crossover_fails(tmp_path, run_module):
    f = np.logspace(0, 4, 81)
    write_loop(tmp_path / "loop_a1.dat", poles(f, 1000, 1e3, 2e6), f)
    write_loop(tmp_path / "loop_a2.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    assert_failed(run_module(loop, tmp_path), "does not cross 1")


def test_low_gain_at_start_fails(tmp_path, run_module):
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    write_loop(tmp_path / "loop_a2.dat", poles(FREQUENCY, 0.5, 1e3, 2e6))
    assert_failed(run_module(loop, tmp_path), "below 1")


def test_margins_rejects_dead_loop():
    with pytest.raises(MeasureError):
        margins(FREQUENCY, np.zeros(FREQUENCY.size, complex))


def test_missing_file_fails(tmp_path):
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    assert_failed(run_cli("loop", tmp_path), "loop_a2.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    shutil.copy(CASES / "loop_garbled.dat", tmp_path / "loop_a2.dat")
    assert_failed(run_cli("loop", tmp_path), "loop_a2.dat", "repeated")


# ONE OP-AMP ALONE
def test_single_reads_one_loop(tmp_path, run_module):
    expected, crossover = analytic_margin(3000, 300, 1e6)
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 3000, 300, 1e6))
    result = run_module(loop, tmp_path, "--single", "a1")
    assert result.code == 0, result.err
    figures = result.figures()
    assert set(figures) == {"pm_deg", "fc_mhz", "t0_db"}
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["t0_db"] == pytest.approx(20 * np.log10(abs(poles(1.0, 3000, 300, 1e6))), abs=0.01)


def test_single_ignores_the_other_loop(tmp_path, run_module):
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    write_loop(tmp_path / "loop_a2.dat", -poles(FREQUENCY, 1000, 1e3, 2e6))
    result = run_module(loop, tmp_path, "--single", "a1")
    assert result.code == 0, result.err
    assert result.figures()["pm_deg"] == pytest.approx(analytic_margin(1000, 1e3, 2e6)[0], abs=0.5)


def test_single_inverted_loop_fails(tmp_path, run_module):
    write_loop(tmp_path / "loop_a1.dat", -poles(FREQUENCY, 1000, 1e3, 2e6))
    assert_failed(run_module(loop, tmp_path, "--single", "a1"), "loop_a1", "phase")


def test_single_missing_file_fails(tmp_path):
    write_loop(tmp_path / "loop_a2.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    assert_failed(run_cli("loop", tmp_path, "--single", "a1"), "loop_a1.dat", "no such file")


def test_single_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "loop_garbled.dat", tmp_path / "loop_a1.dat")
    assert_failed(run_cli("loop", tmp_path, "--single", "a1"), "loop_a1.dat", "repeated")


def test_single_unknown_amplifier_fails(tmp_path):
    write_loop(tmp_path / "loop_a1.dat", poles(FREQUENCY, 1000, 1e3, 2e6))
    result = run_cli("loop", tmp_path, "--single", "a3")
    assert result.code != 0
    assert "=" not in result.out
    assert "invalid choice" in result.err
