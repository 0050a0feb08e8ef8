import math

import numpy as np
import pytest
from conftest import CASES
from model_context import HEADER, fake_context, log_of

from model import noise
from model.spice import ModelError

GRID = 0.1 * 10 ** (np.arange(0, 121) / 20)     # the model's sweep, dec 20 from 0.1 Hz to 100 kHz
UNIT_OHM = 10e3
UNIT_DENSITY = math.sqrt(4 * 1.380649e-23 * 300.15 * UNIT_OHM)


def write_spectrum(path, frequency, density):
    lines = [" frequency           inoise_spectrum    "]
    lines += [f" {f:.12e}  {d:.12e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path.read_text()


# EQUATIONS

def test_thermal_psd_of_ten_kilohm():
    assert noise.thermal_psd(10e3, 27.0) == pytest.approx(1.657607e-16, rel=1e-6, abs=0)
    assert noise.thermal_psd(10e3, -40.0) == pytest.approx(1.657607e-16 * 233.15 / 300.15, rel=1e-6, abs=0)


def test_network_psd_is_1p8_units():
    # R1 and R4 reach the input as 9/100 of a unit each, R2 and R3 as 81/100 each
    assert noise.network_psd(1.0) == pytest.approx(1.8, rel=1e-12, abs=0)
    assert noise.network_psd(1.0, units=(1, 1, 1, 1)) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_macro_density_adds_in_power():
    assert noise.macro_density(60e-9, 80e-9, 0.0) == pytest.approx(100e-9, rel=1e-12, abs=0)
    assert noise.macro_density([80e-9, 30e-9], [60e-9, 40e-9], 0.0) == pytest.approx([100e-9, 50e-9], rel=1e-12,
                                                                                       abs=0)
    assert noise.macro_density(0.0, 0.0, 1.8 * UNIT_DENSITY ** 2) == pytest.approx(
        math.sqrt(1.8) * UNIT_DENSITY, rel=1e-12, abs=0)


def test_band_rms_of_white_noise():
    density = np.full(GRID.size, 50e-9)
    expected = 50e-9 * math.sqrt(100e3 - 10)
    assert noise.band_rms(GRID, density, 10.0, 100e3) == pytest.approx(expected, rel=2e-3, abs=0)


def test_band_rms_of_flicker_noise():
    # density^2 = K/f integrates to K ln(high/low)
    density = np.sqrt(1e-12 / GRID)
    expected = math.sqrt(1e-12 * math.log(100))
    assert noise.band_rms(GRID, density, 0.1, 10.0) == pytest.approx(expected, rel=1e-9, abs=0)
    expected = math.sqrt(1e-12 * math.log(7 / 0.15))
    assert noise.band_rms(GRID, density, 0.15, 7.0) == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_outside_the_spectrum_fails():
    density = np.full(GRID.size, 50e-9)
    with pytest.raises(ModelError, match="does not lie in the spectrum"):
        noise.band_rms(GRID, density, 0.01, 10.0)
    with pytest.raises(ModelError, match="does not lie in the spectrum"):
        noise.band_rms(GRID, density, 10.0, 1e6)


def test_density_at_interpolates_on_log_axes():
    density = np.sqrt(1e-12 / GRID)
    assert noise.density_at(GRID, density, 1e3) == pytest.approx(math.sqrt(1e-15), rel=1e-9, abs=0)
    assert noise.density_at(GRID, density, 1.5e3) == pytest.approx(math.sqrt(1e-12 / 1.5e3), rel=1e-9, abs=0)
    with pytest.raises(ModelError, match="outside the spectrum"):
        noise.density_at(GRID, density, 1e6)


def test_spectrum_with_zero_density_fails():
    with pytest.raises(ModelError, match="zero or negative"):
        noise.band_rms(GRID, np.zeros(GRID.size), 10.0, 100e3)


# SPECTRUM FILES

def test_read_spectrum(tmp_path):
    density = np.sqrt((60e-9) ** 2 + 1e-12 / GRID)
    write_spectrum(tmp_path / "a.dat", GRID, density)
    frequency, values = noise.read_spectrum(tmp_path / "a.dat")
    assert frequency == pytest.approx(GRID, rel=1e-11, abs=0)
    assert values == pytest.approx(density, rel=1e-11, abs=0)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        noise.read_spectrum(tmp_path / "none.dat")


def test_garbled_spectrum_fails():
    with pytest.raises(ModelError, match="line 42 holds something that is not a number"):
        noise.read_spectrum(CASES / "model_noise_garbled.dat")


def test_spectrum_missing_a_value_fails():
    with pytest.raises(ModelError, match="line 62 has 1 fields, not 2"):
        noise.read_spectrum(CASES / "model_noise_missing_value.dat")


def test_spectrum_with_another_vector_fails(tmp_path):
    (tmp_path / "b.dat").write_text(" frequency onoise_spectrum\n 1 1e-9\n 2 1e-9\n")
    with pytest.raises(ModelError, match="header"):
        noise.read_spectrum(tmp_path / "b.dat")


# FIGURES FROM PREPARED SIMULATION OUTPUT

A1 = np.sqrt((60e-9) ** 2 + (1.0e-6) ** 2 / GRID)
A2 = np.sqrt((50e-9) ** 2 + (1.2e-6) ** 2 / GRID)
MACRO = np.sqrt(A1 ** 2 + A2 ** 2 + 1.8 * UNIT_DENSITY ** 2) * 1.01


def prepared(tmp_path, unit_density=UNIT_DENSITY, files=None, header=HEADER):
    spectra = {}
    for name, density in (("a1", A1), ("a2", A2), ("macro", MACRO)):
        spectra[name] = write_spectrum(tmp_path / f"prepared_{name}.dat", GRID, density)
    if files is None:
        files = {"noise_opamps": {"noise_a1.dat": spectra["a1"], "noise_a2.dat": spectra["a2"]},
                 "noise_macro": {"noise_macro.dat": spectra["macro"]}}
    logs = {"noise_unit": log_of({"unit_ohm": UNIT_OHM, "unit_density": unit_density}),
            "noise_opamps": "", "noise_macro": ""}
    return fake_context(tmp_path, logs, files, header=header)


def test_figures_from_prepared_runs(tmp_path):
    figures = dict(noise.figures(prepared(tmp_path)))
    model_1khz = math.sqrt(A1[80] ** 2 + A2[80] ** 2 + 1.8 * UNIT_DENSITY ** 2)
    assert GRID[80] == pytest.approx(1e3)
    assert figures["noise_model_1khz_nv"] == pytest.approx(1e9 * model_1khz, rel=1e-9, abs=0)
    assert figures["noise_macro_1khz_nv"] == pytest.approx(1.01e9 * model_1khz, rel=1e-9, abs=0)
    assert figures["noise_network_nv"] == pytest.approx(1e9 * math.sqrt(1.8) * UNIT_DENSITY, rel=1e-9, abs=0)
    assert figures["noise_a1_1khz_nv"] == pytest.approx(1e9 * A1[80], rel=1e-9, abs=0)
    assert figures["noise_a2_1khz_nv"] == pytest.approx(1e9 * A2[80], rel=1e-9, abs=0)
    flicker = math.sqrt((1.0e-6 ** 2 + 1.2e-6 ** 2) * math.log(100))
    assert figures["noise_model_lf_uv"] == pytest.approx(1e6 * flicker, rel=0.01, abs=0)
    assert figures["noise_macro_lf_uv"] == pytest.approx(1.01 * figures["noise_model_lf_uv"], rel=1e-9, abs=0)
    assert figures["noise_model_wide_uv"] < figures["noise_macro_wide_uv"]


def test_silent_resistor_fails(tmp_path):
    with pytest.raises(ModelError, match="makes 0 V/sqrt\\(Hz\\) in .noise"):
        noise.figures(prepared(tmp_path, unit_density=0.0))


def test_resistor_at_twice_its_noise_fails(tmp_path):
    with pytest.raises(ModelError, match="not the 1.287e-08 of 4kTR"):
        noise.figures(prepared(tmp_path, unit_density=math.sqrt(2) * UNIT_DENSITY))


def test_missing_spectrum_file_fails(tmp_path):
    context = prepared(tmp_path, files={"noise_opamps": {"noise_a1.dat": write_spectrum(tmp_path / "x.dat", GRID,
                                                                                        A1)}})
    with pytest.raises(ModelError, match="noise_a2.dat: no such file"):
        noise.figures(context)


def test_garbled_macro_spectrum_fails(tmp_path):
    files = {"noise_opamps": {"noise_a1.dat": write_spectrum(tmp_path / "x.dat", GRID, A1),
                              "noise_a2.dat": write_spectrum(tmp_path / "y.dat", GRID, A2)},
             "noise_macro": {"noise_macro.dat": (CASES / "model_noise_garbled.dat").read_text()}}
    with pytest.raises(ModelError, match="noise_macro.dat: line 42"):
        noise.figures(prepared(tmp_path, files=files))


def test_klu_header_fails(tmp_path):
    with pytest.raises(ModelError, match="KLU"):
        noise.figures(prepared(tmp_path, header=HEADER + ".options klu\n"))
