import subprocess
import sys

import pytest
from conftest import ROOT, Result

SCRIPT = ROOT / "design" / "sim_table.py"

FOOTER = "Not a sign-off. Schematic of bias, rnet, out_hold; runs in build/signoff/crossings.sim.function/spec\n"
MET = (
    "function ff_cold: d1=-0.49749, error_mv=0.25077\n"
    "row function, met on the schematic: 0.25077 mV (at most 6.75) at ff_cold\n"
    + FOOTER
)


def write_run(folder, name, text, status="0"):
    """Write a log as signoff sim prints it and, unless status is None, its LOG.rc file."""
    log = folder / name
    if text is not None:
        log.write_text(text)
    if status is not None:
        (folder / f"{name}.rc").write_text(f"{status}\n")
    return log


def make_table(folder, *lines, seconds=None):
    manifest = folder / "manifest.tsv"
    manifest.write_text("".join("\t".join(str(field) for field in fields) + "\n" for fields in lines))
    command = [sys.executable, str(SCRIPT), str(manifest), "--title", "Crossings", "--command", "make crossings"]
    if seconds is not None:
        command += ["--seconds", str(seconds)]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return Result(process.returncode, process.stdout, process.stderr)


def failures(result):
    assert "## Failures" in result.out, result.out
    return result.out.split("## Failures", 1)[1].strip().splitlines()


# FIGURES OF A MET RUN

def test_met_run_gives_its_figures(tmp_path):
    log = write_run(tmp_path, "function.ff_cold.log", MET)
    result = make_table(tmp_path, ("table", "Figures at each crossing"), ("run", "function", "ff_cold", log), seconds=41.6)
    assert result.code == 0, result.out + result.err

    lines = result.out.splitlines()
    assert lines[0] == "# Crossings"
    assert lines[2].startswith("Made by `make crossings` on commit ")
    assert lines[2].endswith(" Wall time 42 s.")
    assert "## Figures at each crossing" in lines
    assert "| Case | Figure | ff_cold |" in lines
    assert "| function | d1 | -0.49749 |" in lines
    assert "| function | error_mv | 0.25077 |" in lines
    assert "| function | met |" in lines
    assert "FAIL" not in result.out
    assert "## Failures" not in result.out


def test_columns_and_settings(tmp_path):
    cold = write_run(tmp_path, "emi.ff_cold.log", "emi ff_cold vid=-0.05: dc_shift_mv=0.5\nemi ff_cold vid=0.05: dc_shift_mv=-0.25\n")
    hot = write_run(tmp_path, "emi.ss_hot.log", "emi ss_hot vid=-0.05: dc_shift_mv=1.5\nemi ss_hot vid=0.05: dc_shift_mv=-2\n")
    result = make_table(tmp_path, ("table", "emi"), ("run", "emi", "ff_cold", cold), ("run", "emi", "ss_hot", hot))
    assert result.code == 0, result.out + result.err
    lines = result.out.splitlines()
    assert "| Case | Figure | ff_cold | ss_hot |" in lines
    assert "| emi vid=-0.05 | dc_shift_mv | 0.5 | 1.5 |" in lines
    assert "| emi vid=0.05 | dc_shift_mv | -0.25 | -2 |" in lines


def test_mismatch_spread(tmp_path):
    log = write_run(tmp_path, "emi_bridge_mismatch.tt.log",
                    "emi_bridge_mismatch tt mismatch: dc_shift_mv=-0.012..0.034(sigma 0.011), vdd_peak_mv=199.7\n")
    result = make_table(tmp_path, ("table", "mismatch"), ("run", "emi_bridge_mismatch", "tt", log))
    assert result.code == 0, result.out + result.err
    assert "| emi_bridge_mismatch mismatch | dc_shift_mv | -0.012 to 0.034 (sigma 0.011) |" in result.out.splitlines()


# COMPARE LINES
# dc_shift_mv is 2.0 at emi_peak=0.2 and 2.5 at emi_peak=0.1

BASE = "emi_peak=0.2 emi_step=1.5n"
OTHER = "emi_peak=0.1 emi_step=1.5n"


@pytest.mark.parametrize("base, other, kind, expected", [
    pytest.param(BASE, OTHER, "percent", f"| emi_bridge {OTHER} against {BASE} | dc_shift_mv, change | +25.0 % |", id="percent"),
    pytest.param(OTHER, BASE, "percent", f"| emi_bridge {BASE} against {OTHER} | dc_shift_mv, change | -20.0 % |", id="percent-swapped"),
    pytest.param(BASE, OTHER, "db", f"| emi_bridge {OTHER} against {BASE} | dc_shift_mv, below | -1.94 dB |", id="db"),
    pytest.param(OTHER, BASE, "db", f"| emi_bridge {BASE} against {OTHER} | dc_shift_mv, below | 1.94 dB |", id="db-swapped"),
])
def test_compare(tmp_path, base, other, kind, expected):
    log = write_run(tmp_path, "emi_bridge.tt.log", f"emi_bridge tt {BASE}: dc_shift_mv=2.0\nemi_bridge tt {OTHER}: dc_shift_mv=2.5\n")
    result = make_table(tmp_path, ("table", "emi"), ("run", "emi_bridge", "tt", log),
                        ("compare", "emi_bridge", "dc_shift_mv", base, other, kind))
    assert result.code == 0, result.out + result.err
    assert expected in result.out.splitlines()


def test_compare_across_sign(tmp_path):
    log = write_run(tmp_path, "emi_bridge.tt.log", f"emi_bridge tt {BASE}: dc_shift_mv=2.0\nemi_bridge tt {OTHER}: dc_shift_mv=-2.5\n")
    result = make_table(tmp_path, ("table", "emi"), ("run", "emi_bridge", "tt", log),
                        ("compare", "emi_bridge", "dc_shift_mv", BASE, OTHER, "db"))
    assert f"| emi_bridge {OTHER} against {BASE} | dc_shift_mv, below | sign or zero (2.0 and -2.5) |" in result.out.splitlines()


def test_compare_without_figure_fails(tmp_path):
    log = write_run(tmp_path, "emi_bridge.tt.log", f"emi_bridge tt {BASE}: dc_shift_mv=2.0\n")
    result = make_table(tmp_path, ("table", "emi"), ("run", "emi_bridge", "tt", log),
                        ("compare", "emi_bridge", "dc_shift_mv", BASE, OTHER, "percent"))
    assert result.code != 0
    assert failures(result) == [f"1. emi_bridge dc_shift_mv at tt: no figures to compare {OTHER} with {BASE}"]


# RUNS THAT FAIL

@pytest.mark.parametrize("text, status, message", [
    pytest.param(None, "1", "function at ff_cold: no log or exit status in {log}: the run did not finish", id="no-log"),
    pytest.param(MET, None, "function at ff_cold: no log or exit status in {log}: the run did not finish", id="no-rc"),
    pytest.param(MET, "done", "function at ff_cold: garbled exit status 'done' in {log}.rc", id="garbled-rc"),
    pytest.param(MET, "", "function at ff_cold: garbled exit status '' in {log}.rc", id="empty-rc"),
    pytest.param(FOOTER, "1", "function at ff_cold: signoff sim printed no figure (exit 1); see {log}", id="no-figure"),
    pytest.param(MET, "1", f"function at ff_cold: signoff sim exited 1: {FOOTER.strip()}", id="exit-1"),
    pytest.param("function ff_cold: ngspice failed; see run.log\n" + FOOTER, "1",
                 "function at ff_cold: ngspice failed; see run.log", id="run-fault"),
    pytest.param("function ff_cold: d1=none, error_mv=0.25077\n" + FOOTER, "1",
                 "function at ff_cold: d1=none, error_mv=0.25077", id="figure-none"),
    pytest.param("function ff_cold: d1=-0.5..0.5(sigma nan), error_mv=0.25077\n" + FOOTER, "1",
                 "function at ff_cold: d1=-0.5..0.5(sigma nan), error_mv=0.25077", id="spread-nan"),
    pytest.param("function ff_cold: d1=-0.5 V, error_mv=0.25077\n" + FOOTER, "1",
                 "function at ff_cold: d1=-0.5 V, error_mv=0.25077", id="figure-with-unit"),
    pytest.param("function ss_hot: d1=-0.49749, error_mv=0.25077\n" + FOOTER, "0",
                 "function at ff_cold: printed for corner ss_hot, not ff_cold", id="other-corner"),
])
def test_failed_run(tmp_path, text, status, message):
    log = write_run(tmp_path, "function.ff_cold.log", text, status)
    result = make_table(tmp_path, ("table", "Figures at each crossing"), ("run", "function", "ff_cold", log))
    assert result.code == 1, result.out + result.err
    assert failures(result) == ["1. " + message.format(log=log)]


def test_missed_row(tmp_path):
    log = write_run(tmp_path, "function.ff_cold.log", (
        "function ff_cold: d1=-0.49749, error_mv=7.1\n"
        "row function, missed on the schematic: 7.1 mV (at most 6.75) at ff_cold\n" + FOOTER), "1")
    result = make_table(tmp_path, ("table", "Figures at each crossing"), ("run", "function", "ff_cold", log))
    assert result.code == 1
    lines = result.out.splitlines()
    assert "| function | error_mv | 7.1 |" in lines
    assert "| function | missed |" in lines


def test_missing_column_marks_figures(tmp_path):
    cold = write_run(tmp_path, "function.ff_cold.log", MET)
    hot = tmp_path / "function.ss_hot.log"
    result = make_table(tmp_path, ("table", "Figures at each crossing"),
                        ("run", "function", "ff_cold", cold), ("run", "function", "ss_hot", hot))
    assert result.code == 1
    lines = result.out.splitlines()
    assert "| function | d1 | -0.49749 | FAIL (1) |" in lines
    assert "| function | error_mv | 0.25077 | FAIL (1) |" in lines
    assert "| function | met | not judged |" in lines
    assert failures(result) == [f"1. function at ss_hot: no log or exit status in {hot}: the run did not finish"]


def test_variant_not_run(tmp_path):
    log = write_run(tmp_path, "loop_c1.tt.log", "loop_c1 tt: a1_pm_deg=61.2\n")
    result = make_table(tmp_path, ("table", "loop"), ("run", "loop_c1", "tt", log),
                        ("missing", "loop_lead", "cells/rnet.spice has no capacitor across R2 (FB1 to V1)"))
    assert result.code == 1
    assert "| loop_lead | not run | FAIL (1) |" in result.out.splitlines()
    assert failures(result) == ["1. loop_lead: not run, cells/rnet.spice has no capacitor across R2 (FB1 to V1)"]


# MANIFEST

@pytest.mark.parametrize("lines, message", [
    pytest.param([("table", "Figures"), ("run", "function", "ff_cold")], ":2: cannot read 'run\tfunction\tff_cold'", id="short-run"),
    pytest.param([("table", "Figures"), ("compare", "emi", "dc_shift_mv", "a", "b", "ratio")],
                 ":2: cannot read 'compare\temi\tdc_shift_mv\ta\tb\tratio'", id="unknown-compare"),
    pytest.param([("table", "Figures"), ("rerun", "function", "ff_cold", "x.log")], ":2: cannot read 'rerun", id="unknown-kind"),
    pytest.param([("run", "function", "ff_cold", "x.log")], ":1: a table line must come first", id="no-table"),
])
def test_garbled_manifest(tmp_path, lines, message):
    result = make_table(tmp_path, *lines)
    assert result.code == 2
    assert result.out == ""
    assert result.err.startswith(f"sim_table: error: {tmp_path / 'manifest.tsv'}{message}"), result.err


def test_missing_manifest(tmp_path):
    process = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "manifest.tsv"), "--title", "x", "--command", "x"],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert process.returncode == 2
    assert "sim_table: error:" in process.stderr and "manifest.tsv" in process.stderr


# SAMPLES

def write_samples(folder, texts):
    folder.mkdir()
    for name, text in texts.items():
        (folder / f"{name}.post.log").write_text(text)
    return folder


def test_samples_in_order(tmp_path):
    folder = write_samples(tmp_path / "mismatch", {
        "tt_sample_10": "dc_shift_mv = 0.03\na1_shift_mv = 1e-3\n",
        "tt_sample_2": "measuring\ndc_shift_mv = -0.02\na1_shift_mv = 2e-3\n",
        "tt_sample_1": "dc_shift_mv = 0.01\na1_shift_mv = 3e-3\n",
    })
    result = make_table(tmp_path, ("table", "mismatch"), ("samples", "emi_bridge_mismatch", folder))
    assert result.code == 0, result.out + result.err
    body = result.out.split("Each sample of emi_bridge_mismatch:", 1)[1].strip().splitlines()
    assert body == [
        "| Sample | dc_shift_mv | a1_shift_mv |",
        "|---|---|---|",
        "| tt_sample_1 | 0.01 | 3e-3 |",
        "| tt_sample_2 | -0.02 | 2e-3 |",
        "| tt_sample_10 | 0.03 | 1e-3 |",
    ]


@pytest.mark.parametrize("second", [
    pytest.param("dc_shift_mv = nan\na1_shift_mv = 2e-3\n", id="nan"),
    pytest.param("dc_shift_mv = 0.0x2\na1_shift_mv = 2e-3\n", id="garbled"),
    pytest.param("a1_shift_mv = 2e-3\n", id="missing"),
    pytest.param("Traceback (most recent call last):\n", id="no-figure"),
])
def test_bad_sample_fails(tmp_path, second):
    folder = write_samples(tmp_path / "mismatch", {
        "tt_sample_1": "dc_shift_mv = 0.01\na1_shift_mv = 3e-3\n",
        "tt_sample_2": second,
    })
    result = make_table(tmp_path, ("table", "mismatch"), ("samples", "emi_bridge_mismatch", folder))
    assert result.code == 1
    assert "| tt_sample_2 | FAIL (1) |" in result.out
    assert failures(result)[0] == "1. emi_bridge_mismatch tt_sample_2: dc_shift_mv missing or garbled"


def test_no_samples_fail(tmp_path):
    folder = write_samples(tmp_path / "mismatch", {})
    result = make_table(tmp_path, ("table", "mismatch"), ("samples", "emi_bridge_mismatch", folder))
    assert result.code == 1
    assert failures(result) == [f"1. emi_bridge_mismatch: no sample figures in {folder}"]


def test_samples_without_figures_fail(tmp_path):
    folder = write_samples(tmp_path / "mismatch", {
        "tt_sample_1": "Traceback (most recent call last):\n",
        "tt_sample_2": "Traceback (most recent call last):\n",
    })
    result = make_table(tmp_path, ("table", "mismatch"), ("samples", "emi_bridge_mismatch", folder))
    assert result.code == 1
    assert failures(result) == [f"1. emi_bridge_mismatch: no sample figures in {folder}"]
