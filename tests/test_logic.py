import shutil
import subprocess

import pytest
from conftest import CASES, ROOT, assert_failed, run_cli

from measure.logic import parse_summary
from measure.waveform import MeasureError

GOOD = "halves: 30 and 29 at 64 cycles\nSUMMARY checks=31064 failures=2 unknowns=1\nchop_clock_tb.sv:337: $finish called\n"


def test_summary_is_read():
    assert parse_summary(GOOD, "bench") == (31064, 2, 1)


def test_missing_summary_fails():
    with pytest.raises(MeasureError, match="no summary"):
        parse_summary("FAIL at 10 ns: PH1 and PH2 on together\n", "bench")


def test_garbled_summary_fails():
    with pytest.raises(MeasureError, match="garbled"):
        parse_summary((CASES / "logic_garbled.log").read_text(), "bench")


def test_two_summaries_fail():
    with pytest.raises(MeasureError, match="2 summary lines"):
        parse_summary(GOOD + GOOD, "bench")


def test_no_checks_fails():
    with pytest.raises(MeasureError, match="no checks"):
        parse_summary("SUMMARY checks=0 failures=0 unknowns=0\n", "bench")


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    assert_failed(run_cli("logic", tmp_path, PATH=str(empty)), "iverilog")


def test_missing_kit_fails(tmp_path):
    assert_failed(run_cli("logic", tmp_path, PDK_ROOT=""), "PDK_ROOT")


def test_missing_design_fails(tmp_path):
    assert_failed(run_cli("logic", tmp_path, "--design", str(tmp_path / "none.sv")), "no design")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "chop_clock.sv"
    broken.write_text("module chop_clock (input CLK;\nendmodule\n")
    assert_failed(run_cli("logic", tmp_path, "--design", str(broken)), "compiling chop_clock_tb")


def simulators():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so the logic benches cannot be checked")


def test_benches_pass_on_the_rtl(tmp_path):
    simulators()
    result = run_cli("logic", tmp_path)
    assert result.code == 0, result.err
    assert result.figures() == {"failures": 0.0, "unknowns": 0.0}
    assert "SUMMARY" in (tmp_path / "chop_clock_reset_tb.log").read_text()


def test_benches_catch_the_missing_gap(tmp_path):
    simulators()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    with open(ROOT / "tests" / "faults" / "chop_no_gap.patch") as patch:
        process = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    result = run_cli("logic", tmp_path, "--design", str(tmp_path / "rtl" / "chop_clock.sv"))
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["failures"] >= 100
    assert figures["unknowns"] == 0
