import numpy as np
import pytest
from conftest import write_wave

from measure.waveform import (MeasureError, fundamental_amplitude, parse_number, parse_window,
                              read_waveform, whole_periods, window_mean)


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("-50m", -0.05), ("50m", 0.05), ("13.56meg", 13.56e6), ("13.56MEG", 13.56e6),
    ("1e-6", 1e-6), ("1.5k", 1500.0), ("3p", 3e-12), ("4f", 4e-15), ("7n", 7e-9), (".5", 0.5),
    ("1us", 1e-6), ("1m", 1e-3), ("100", 100.0),
])
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1x", "u1", "1..2", "nan", "inf", "1e"])
def test_parse_number_rejects(text):
    with pytest.raises(MeasureError):
        parse_number(text)


def test_parse_window():
    assert parse_window("4u:6u") == pytest.approx((4e-6, 6e-6))
    for text in ("6u:4u", "4u", "4u:5u:6u", "a:b"):
        with pytest.raises(MeasureError):
            parse_window(text)


# READER

def test_read_known_file(tmp_path):
    path = write_wave(tmp_path / "w.dat", {"time": [0, 1e-6, 3e-6], "out": [0.9, 1.0, 1.1], "ref": [0.9] * 3})
    wave = read_waveform(path, ["out"], optional=["ref", "absent"])
    assert list(wave.columns) == ["time", "out", "ref"]
    assert wave["out"][2] == 1.1
    assert "absent" not in wave


GARBLED = {
    "not a number": " time out\n 0 0.9\n 1e-6 0.9x\n 2e-6 0.9\n",
    "missing field": " time out\n 0 0.9\n 1e-6\n 2e-6 0.9\n",
    "extra field": " time out\n 0 0.9\n 1e-6 0.9 0.9\n 2e-6 0.9\n",
    "nan": " time out\n 0 0.9\n 1e-6 nan\n 2e-6 0.9\n",
    "infinite": " time out\n 0 0.9\n 1e-6 -inf\n 2e-6 0.9\n",
    "time backwards": " time out\n 0 0.9\n 2e-6 0.9\n 1e-6 0.9\n",
    "header only": " time out\n",
    "one row": " time out\n 0 0.9\n",
    "empty": "",
    "wrong scale": " frequency out\n 1 0.9\n 2 0.9\n",
    "missing column": " time ref\n 0 0.9\n 1e-6 0.9\n",
    "repeated column": " time out out\n 0 0.9 0\n 1e-6 0.9 0\n",
    "number header": " 0 0.9\n 1e-6 0.9\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_rejects(tmp_path, case):
    path = tmp_path / "w.dat"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasureError, match=str(path.name)):
        read_waveform(path, ["out"])


def test_read_rejects_binary(tmp_path):
    path = tmp_path / "w.dat"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(MeasureError):
        read_waveform(path, ["out"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_waveform(tmp_path / "absent.dat", ["out"])


def test_read_frequency_must_increase(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" frequency a\n 1 0\n 1 0\n 2 0\n")
    with pytest.raises(MeasureError, match="does not increase"):
        read_waveform(path, ["a"], scale="frequency")


# WINDOW AVERAGES

def test_window_mean_interpolates_edges():
    t = np.array([0.0, 0.3, 1.1, 1.7, 3.0])
    y = 2.0 * t + 1.0
    assert window_mean(t, y, 0.5, 2.5) == pytest.approx(4.0, rel=1e-12)
    assert window_mean(t, y, 0.3, 0.31) == pytest.approx(1.61, rel=1e-12)


def test_window_mean_step_weighted_by_time():
    # dense samples before the step and sparse after must not bias the mean
    t = np.concatenate((np.linspace(0, 1, 1001), [1.000001, 2.0]))
    y = np.where(t > 1.0000005, 1.0, 0.0)
    assert window_mean(t, y, 0.0, 2.0) == pytest.approx(0.5, abs=1e-5)


def test_window_mean_uncovered():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="does not hold"):
        window_mean(t, t, 0.5, 1.2)
    with pytest.raises(MeasureError, match="does not hold"):
        window_mean(t, t, -0.1, 0.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.6, 0.5)


def test_whole_periods():
    start, stop, periods = whole_periods(1e-6, 3e-6, 13.56e6)
    assert periods == 27
    assert stop - start == pytest.approx(27 / 13.56e6)
    assert whole_periods(0, 1.0, 4.0)[2] == 4
    with pytest.raises(MeasureError):
        whole_periods(0, 1e-8, 13.56e6)


def test_fundamental_amplitude_uneven_samples():
    frequency = 13.56e6
    generator = np.random.default_rng(3)
    t = np.cumsum(generator.uniform(0.2, 1.8, 20000)) / frequency / 200
    y = 1.8 + 0.2 * np.sin(2 * np.pi * frequency * t + 0.7) + 0.05 * np.sin(4 * np.pi * frequency * t)
    amplitude = fundamental_amplitude(t, y, 1e-6, 20, frequency)
    assert amplitude == pytest.approx(0.2, rel=2e-3)
