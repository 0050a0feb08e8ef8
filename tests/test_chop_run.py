import os
import shutil
import stat
import tomllib

import numpy as np
import pytest
from conftest import ROOT, uneven_time, with_knots, write_wave

from measure import chop_run

CYCLE = chop_run.CLK_PERIOD
COPIED = ["benches/chop/function.sp", "benches/chop/fixture.inc", "benches/chop/chop_clock_cosim.inc",
          "benches/top_wire_loads.spice", "cells/leeshift_chop.spice"]
TRANSISTOR_VIEW = """.subckt chop_clock VDD VSS CLK PD CHOP DIV PH1 PH2 PHASE
Xclock_gate CLK PD VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1
.ends chop_clock
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the function bench's files, with stand-ins for the logic's build products."""
    root = tmp_path / "project"
    for name in COPIED:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    (root / "build" / "chop").mkdir(parents=True)
    (root / chop_run.TRANSISTORS).write_text(TRANSISTOR_VIEW)
    (root / "build" / "chop" / "chop_clock_cosim.vvp").write_text("#! vvp stand-in\n")
    monkeypatch.setattr(chop_run, "ROOT", root)
    return root


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, and a run folder."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(".param vdd=1.8\n.param vref=0.9\n.param vid=50m\n")
    (folder / "cells.spice").write_text("* cells\n")
    for name, value in {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                        "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.9",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VID": "50m"}.items():
        monkeypatch.setenv(name, str(value))
    return folder


def fake_ngspice(tmp_path, monkeypatch, wave=None, behaviour="hsa", status=0):
    """An ngspice on PATH that leaves wave as function.dat and prints what the runner reads."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    copy = f'cp "{wave}" function.dat\n' if wave else ""
    script.write_text(f'#!/bin/sh\n{copy}echo "ngspice behaviour: {behaviour}"\n'
                      f'echo "Transient analysis time = 12.5"\necho "Transient timepoints = 3456"\nexit {status}\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def edge_grid(edges, stop):
    """Times, PHASE from 0 to 1 toggling at each edge with a 1 ns ramp, and the halves passed at each time."""
    knots = (edges[:, None] + np.array([-0.5e-9, 0.5e-9])).ravel()
    t = with_knots(uneven_time(stop, 20e-9), knots)
    passed = np.sum(np.clip((t[:, None] - edges[None, :]) / 1e-9 + 0.5, 0.0, 1.0), axis=1)
    whole = np.floor(passed)
    phase = np.where(whole % 2 == 0, passed - whole, 1.0 - (passed - whole))
    return t, phase, np.searchsorted(edges, t, side="right")


def function_wave(path, vid, d0, dvid, offset=0.02):
    """PHASE edges at the runner's CLK edges, D(0) = d0 in the first pair and D(vid) = dvid in the second."""
    edges = chop_run.FIRST_EDGE + chop_run.HALF * np.arange(5)
    t, phase, half = edge_grid(edges * CYCLE + 1e-9, (chop_run.LAST_EDGE + 0.5) * CYCLE)
    signal = np.where(half <= 2, d0, dvid)
    sign = np.where(half % 2 == 0, 1.0, -1.0)
    ref = np.full(t.size, 0.9)
    write_wave(path, {"time": t, "out": ref + sign * signal + offset, "ref": ref, "phase": 1.8 * phase})
    return path


def run(capsys, *argv):
    code = chop_run.main(list(argv or ["function"]))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# DECK

def test_deck_at_tt_has_the_transistor_view(project, signoff):
    context = chop_run.Context.from_env()
    deck = chop_run.compose(context, "function", {"release": 2e-6, "vid_step": 1e-5, "tstop": 3e-5, "tmax": 5e-9})
    lines = deck.splitlines()
    assert lines[0].startswith("leeshift_chop function")
    assert lines[1:4] == [f".include {signoff / 'header.spice'}", f".include {signoff / 'cells.spice'}",
                          ".param release=2e-06 vid_step=1e-05 tstop=3e-05 tmax=5e-09"]
    assert "sky130_fd_sc_hd__dlclkp_1" in deck and "d_cosim" not in deck
    assert ".subckt leeshift_chop" in deck and ".subckt leeshift " in deck
    assert not any(line.lstrip().lower().startswith(".include") for line in lines[4:])
    assert "$ROOT" not in deck
    assert 'echo "ngspice behaviour: $ngbehavior"' in deck


def test_deck_elsewhere_has_the_cosimulation_linked(project, signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    deck = chop_run.compose(chop_run.Context.from_env(), "function", {"release": 2e-6})
    assert 'sim_args=["./chop_clock_cosim.vvp"]' in deck
    assert "sky130_fd_sc_hd__dlclkp_1" not in deck
    assert (signoff / "chop_clock_cosim.vvp").resolve() == project / "build" / "chop" / "chop_clock_cosim.vvp"


@pytest.mark.parametrize("corner, missing", [("tt", chop_run.TRANSISTORS), ("ff", "build/chop/chop_clock_cosim.vvp")])
def test_missing_logic_build_fails(project, signoff, monkeypatch, capsys, corner, missing):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    (project / missing).unlink()
    code, out, err = run(capsys)
    assert code != 0 and "=" not in out
    assert "make logic" in err


def test_schedule_follows_the_clock_block():
    # 96 cycles of the first half from the synchroniser's second edge, then 64-cycle halves
    assert chop_run.FIRST_EDGE == 28 + 1 + 96
    assert chop_run.STEP_EDGE - chop_run.FIRST_EDGE == 2 * 64
    assert chop_run.RELEASE - 27 * CYCLE == pytest.approx(8.85e-9, abs=0.1e-9)


# RUNS

@pytest.mark.parametrize("vid, d0, dvid", [("50m", 2e-3, 0.497), ("-25m", -1e-3, -0.2505)])
def test_function_known_answer(project, signoff, tmp_path, monkeypatch, capsys, vid, d0, dvid):
    monkeypatch.setenv("SIGNOFF_VID", vid)
    value = float(vid[:-1]) * 1e-3
    fake_ngspice(tmp_path, monkeypatch, function_wave(tmp_path / "wave.dat", value, d0, dvid))
    code, out, err = run(capsys)
    assert code == 0, err
    figures = dict((name.strip(), float(text)) for name, text in (line.split("=") for line in out.splitlines()
                                                                 if "=" in line))
    gain = (dvid - d0) / value
    error = max(abs(d0), abs(dvid - 10 * value)) / 10
    assert figures == pytest.approx({"error_mv": 1e3 * error, "gain_min": gain, "gain_max": gain,
                                     "d0_mv": 1e3 * d0, "dvid_mv": 1e3 * dvid}, rel=1e-5)
    assert "3456 time points" in out and "transistors" in out
    assert (signoff / "function.sp").is_file()


def test_function_without_hsa_fails(project, signoff, tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, function_wave(tmp_path / "wave.dat", 0.05, 0.0, 0.5), behaviour="")
    code, out, err = run(capsys)
    assert code != 0 and "=" not in out
    assert "ngbehavior" in err


def test_function_failed_simulation_fails(project, signoff, tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, function_wave(tmp_path / "wave.dat", 0.05, 0.0, 0.5), status=1)
    code, out, err = run(capsys)
    assert code != 0 and "=" not in out
    assert "exit status 1" in err


def test_function_short_run_fails(project, signoff, tmp_path, monkeypatch, capsys):
    wave = function_wave(tmp_path / "wave.dat", 0.05, 0.0, 0.5)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    fake_ngspice(tmp_path, monkeypatch, wave)
    code, out, err = run(capsys)
    assert code != 0 and "=" not in out
    assert "does not hold --signal" in err


def test_function_without_waveform_fails(project, signoff, tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch)
    code, out, err = run(capsys)
    assert code != 0 and "no such file" in err


def test_function_needs_vid(project, signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VID")
    code, out, err = run(capsys)
    assert code != 0 and "SIGNOFF_VID" in err
    monkeypatch.setenv("SIGNOFF_VID", "0")
    code, out, err = run(capsys)
    assert code != 0 and "zero" in err


def test_outside_signoff_fails(project, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    code, out, err = run(capsys)
    assert code != 0 and "not run by signoff" in err


def test_unknown_bench_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        chop_run.main(["offset"])
    assert stop.value.code != 0


def test_function_bench_lists_every_leaf():
    configuration = tomllib.loads((ROOT / "signoff" / "leeshift_chop.toml").read_text())
    (bench,) = [bench for bench in configuration["bench"] if bench["name"] == "function"]
    assert bench["command"] == "python3 -m measure.chop_run function"
    assert bench["cell"] == configuration["library"]["cells"]
