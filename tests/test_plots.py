import importlib.util
import shutil

import pytest
from PIL import Image

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

GOOD = CASES / "plots"


def draw(capsys, *args):
    code = plots.main(list(args))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture
def model(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(GOOD / "model", folder)
    return folder


# GOOD INPUT

@pytest.mark.parametrize("name, picture", [
    ("gain", "leeshift_gain.png"),
    ("psrr", "leeshift_psrr.png"),
    ("shift_frequency", "leeshift_shift_frequency.png"),
    ("shift_amplitude", "leeshift_shift_amplitude.png"),
])
def test_good_input_draws(capsys, tmp_path, name, picture):
    code, out, err = draw(capsys, name, "--signoff", str(GOOD / "signoff"), "--model", str(GOOD / "model"),
                          "--out", str(tmp_path))
    assert code == 0, err
    path = tmp_path / picture
    assert str(path) in out
    assert path.stat().st_size < 60_000
    assert Image.open(path).size == (600, 400)


# MISSING FILES

def test_missing_model_file_fails(capsys, tmp_path):
    code, _, err = draw(capsys, "psrr", "--model", str(tmp_path), "--out", str(tmp_path))
    assert code == 1
    assert "sweep_frequency.csv: no such file" in err
    assert not list(tmp_path.glob("*.png"))


def test_missing_ac_curve_fails(capsys, tmp_path):
    signoff = tmp_path / "signoff"
    shutil.copytree(GOOD / "signoff", signoff)
    (signoff / "spec" / "ac" / "ss" / "ac.dat").unlink()
    code, _, err = draw(capsys, "gain", "--signoff", str(signoff), "--out", str(tmp_path))
    assert code == 1
    assert "ss/ac.dat: no such file" in err
    assert not list(tmp_path.glob("*.png"))


def test_unknown_plot_fails(capsys, tmp_path):
    code, _, err = draw(capsys, "noise", "--out", str(tmp_path))
    assert code == 2
    assert "no plot named noise" in err


# GARBLED LINES

@pytest.mark.parametrize("file, line, words", [
    ("sweep_frequency.csv", "tt,13.56e6,0.2,0.0039,-0.028,-0.0241,15.1", "7 fields, header has 8"),
    ("sweep_frequency.csv", "tt,13.56e6,0.2,0.0039,-0.028,-0.0241,15.1,2OO", "'2OO' is not a number"),
    ("sweep_frequency.csv", "tt,13.56e6,0.2,nan,-0.028,-0.0241,15.1,200", "'nan' is not finite"),
    ("sweep_frequency.csv", "sf,13.56e6,0.2,0.0039,-0.028,-0.0241,15.1,200", "unknown corner 'sf'"),
    ("sweep_points.csv", "tt,3e6,0.2,0.002,-0.02,-0.018,done", "neither 'ok' nor 'failed: reason'"),
    ("sweep_points.csv", "tt,3e6,0.2,,,,ok", "transistor_mv: '' is not a number"),
])
def test_garbled_line_fails(capsys, tmp_path, model, file, line, words):
    path = model / file
    path.write_text(path.read_text() + line + "\n")
    number = len(path.read_text().splitlines())
    code, _, err = draw(capsys, "shift_frequency", "--model", str(model), "--out", str(tmp_path))
    assert code == 1
    assert f"line {number}" in err and words in err, err
    assert not list(tmp_path.glob("*.png"))


def test_wrong_header_fails(capsys, tmp_path, model):
    path = model / "sweep_amplitude.csv"
    path.write_text(path.read_text().replace("model_mv,", "model_uv,", 1))
    code, _, err = draw(capsys, "shift_amplitude", "--model", str(model), "--out", str(tmp_path))
    assert code == 1
    assert "header is" in err
    assert not list(tmp_path.glob("*.png"))
