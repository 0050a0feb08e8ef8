import os
import subprocess
import sys
import tomllib

import pytest
from conftest import ROOT, Result

from model.netlist import statements

SCRIPT = ROOT / "design" / "limit" / "variants.py"
NAMES = ["c1_lead", "c1", "lead", "bare"]
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}

# Two C1 plates, one written over two lines, and a lead capacitor of two parts. CWV1 is a plain
# capacitor on C1's nodes and XR2 a resistor from FB1 to V1: both stay in every copy.
CELL = """\
.subckt rnet REF FB1 V1 FB2 OUT VSS
XR1 REF FB1 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR2 FB1 V1  VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR3 V1  FB2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4 FB2 OUT VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XCLA FB1 V1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF
XCLB fb1 v1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1A V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
XC1B V1 VSS
+ sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
CWFB1 FB1 VSS 5f
CWV1 V1 VSS 5f
.ends rnet
"""

KEPT = ["XR1", "XR2", "XR3", "XR4", "CWFB1", "CWV1"]
C1 = ["XC1A", "XC1B"]
LEAD = ["XCLA", "XCLB"]

BENCH = """\
leeshift loop: loop gain of A1 and A2
.include benches/macro_fixture.inc
Xa1 vdd_pin 0 inn fb1 a1_drive ib1 pd_buf pdb_buf ncff_opamp
Xrnet ref fb1 v1 fb2 out 0 rnet
.end
"""


def run_script(*arguments, cwd=ROOT):
    process = subprocess.run([sys.executable, str(SCRIPT), *arguments],
                             cwd=cwd, env=ENV, capture_output=True, text=True, timeout=60)
    return Result(process.returncode, process.stdout, process.stderr)


def run_variants(folder, cell=CELL, bench=BENCH):
    out = folder / "limit"
    out.mkdir(exist_ok=True)
    arguments = []
    for option, name, text in (("--cell", "rnet.spice", cell), ("--bench", "loop.sp", bench)):
        if text is not None:
            (folder / name).write_text(text)
        arguments += [option, str(folder / name)]
    return run_script(*arguments, "--out", str(out)), out


def devices(path):
    return [line.split()[0] for line in path.read_text().splitlines()
            if line.split() and line[0] not in "*+."]


# STATEMENTS

def test_two_continuations_join_one_statement():
    text = "XC1B V1 VSS\n+ sky130_fd_pr__cap_mim_m3_1\n+ w=28.13 l=28.13\nCWV1 V1 VSS 5f\n"
    assert statements(text) == [
        ["XC1B V1 VSS", "+ sky130_fd_pr__cap_mim_m3_1", "+ w=28.13 l=28.13"],
        ["CWV1 V1 VSS 5f"],
    ]


def test_continuation_at_the_top_stands_alone():
    assert statements("+ w=2.85\n+ l=86.5\nXR1 REF FB1 VSS\n") == [["+ w=2.85", "+ l=86.5"], ["XR1 REF FB1 VSS"]]


# A '+' line joins the line right above it even when that is a comment, as both variants scripts expect.
def test_comment_line_between():
    text = "XR1 REF FB1\n+ VSS\n* C1 AT V1\nXC1A V1 VSS\n* plate\n+ w=28.13\n"
    assert statements(text) == [["XR1 REF FB1", "+ VSS"], ["* C1 AT V1"], ["XC1A V1 VSS"], ["* plate", "+ w=28.13"]]


def test_every_line_kept_in_order():
    text = "X1 a b\n  + indented\n\n+ c\n.ends\n"
    found = statements(text)
    assert [line for statement in found for line in statement] == text.splitlines()
    assert found == [["X1 a b"], ["  + indented"], ["", "+ c"], [".ends"]]
    assert statements("") == []


# VARIANTS OF A CELL WITH C1 AND THE LEAD CAPACITOR

@pytest.mark.parametrize("name, dropped", [
    ("c1_lead", []),
    ("c1", LEAD),
    ("lead", C1),
    ("bare", C1 + LEAD),
])
def test_variant_drops_its_devices(tmp_path, name, dropped):
    result, out = run_variants(tmp_path)
    assert result.code == 0, result.err

    text = (out / f"rnet_{name}.spice").read_text()
    assert devices(out / f"rnet_{name}.spice") == [device for device in KEPT[:4] + LEAD + C1 + KEPT[4:] if device not in dropped]
    assert ("+ sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13" in text.splitlines()) == ("XC1B" not in dropped)
    assert text.splitlines()[1] == ".subckt rnet_" + name + " REF FB1 V1 FB2 OUT VSS"
    assert text.splitlines()[-1] == f".ends rnet_{name}"


def test_report(tmp_path):
    result, _ = run_variants(tmp_path)
    assert result.code == 0, result.err
    assert result.out.splitlines() == [
        "c1_lead made C1 and the lead capacitor, 2 C1 plates, 2 lead capacitor parts",
        "c1 made C1 and no lead capacitor, 2 C1 plates, 0 lead capacitor parts",
        "lead made no C1 and the lead capacitor, 0 C1 plates, 2 lead capacitor parts",
        "bare made no C1 and no lead capacitor, 0 C1 plates, 0 lead capacitor parts",
    ]


@pytest.mark.parametrize("name", ["c1_lead", "c1", "lead", "bare"])
def test_deck_uses_its_copy(tmp_path, name):
    result, out = run_variants(tmp_path)
    assert result.code == 0, result.err

    lines = (out / f"loop_{name}.sp").read_text().splitlines()
    assert lines[0].startswith("leeshift loop: loop gain of A1 and A2, rnet with ")
    assert "Xrnet ref fb1 v1 fb2 out 0 rnet_" + name in lines
    assert "Xrnet ref fb1 v1 fb2 out 0 rnet" not in lines
    includes = [line.split(maxsplit=1)[1] for line in lines if line.startswith(".include")]
    assert includes == ["benches/macro_fixture.inc", str(out / f"rnet_{name}.spice")]


def test_project_cell(tmp_path):
    out = tmp_path / "limit"
    out.mkdir()
    result = run_script("--out", str(out))
    assert result.code == 0, result.err
    assert [line.split()[:2] for line in result.out.splitlines()] == [[name, "made"] for name in NAMES]
    assert sorted(path.name for path in out.iterdir()) == [
        "loop_bare.sp", "loop_c1.sp", "loop_c1_lead.sp", "loop_lead.sp",
        "rnet_bare.spice", "rnet_c1.spice", "rnet_c1_lead.spice", "rnet_lead.spice"]


# DECKS IN BUILD/LIMIT

def test_default_out_is_build_limit(tmp_path):
    (tmp_path / "rnet.spice").write_text(CELL)
    (tmp_path / "loop.sp").write_text(BENCH)
    result = run_script("--cell", str(tmp_path / "rnet.spice"), "--bench", str(tmp_path / "loop.sp"), cwd=tmp_path)
    assert result.code == 0, result.err

    out = tmp_path / "build" / "limit"
    for name in NAMES:
        includes = [line.split(maxsplit=1)[1] for line in (out / f"loop_{name}.sp").read_text().splitlines()
                    if line.startswith(".include")]
        assert includes == ["benches/macro_fixture.inc", f"build/limit/rnet_{name}.spice"]
        assert (out / f"rnet_{name}.spice").is_file()


def test_limit_cases_read_build_limit():
    config = tomllib.loads((ROOT / "design" / "limit_cases.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert {name: decks.get(f"loop_{name}") for name in NAMES} == {name: f"build/limit/loop_{name}.sp" for name in NAMES}
    assert "design/limit/variants.py --out build/limit" in (ROOT / "design" / "limit_cases.sh").read_text()


def test_no_generated_copies_in_design():
    folder = ROOT / "design" / "limit"
    assert sorted(path.name for path in [*folder.glob("loop_*.sp"), *folder.glob("rnet_*.spice")]) == []


# A CELL WITHOUT THE LEAD CAPACITOR

def test_no_lead_capacitor(tmp_path):
    out = tmp_path / "limit"
    out.mkdir()
    for name in ("rnet_c1_lead.spice", "loop_c1_lead.sp", "rnet_lead.spice", "loop_lead.sp"):
        (out / name).write_text("* from an earlier cell\n")

    cell = "".join(line + "\n" for line in CELL.splitlines() if not line.startswith("XCL"))
    result, out = run_variants(tmp_path, cell=cell)
    assert result.code == 0, result.err
    missing = f"{tmp_path / 'rnet.spice'} has no capacitor across R2 (FB1 to V1)"
    assert result.out.splitlines() == [
        f"c1_lead missing {missing}",
        "c1 made C1 and no lead capacitor, 2 C1 plates, 0 lead capacitor parts",
        f"lead missing {missing}",
        "bare made no C1 and no lead capacitor, 0 C1 plates, 0 lead capacitor parts",
    ]
    assert sorted(path.name for path in out.iterdir()) == ["loop_bare.sp", "loop_c1.sp", "rnet_bare.spice", "rnet_c1.spice"]
    assert devices(out / "rnet_c1.spice") == KEPT[:4] + C1 + KEPT[4:]


# INPUTS THAT FAIL

def test_no_c1(tmp_path):
    cell = "".join(line + "\n" for line in CELL.splitlines() if not line.startswith(("XC1", "+")))
    result, out = run_variants(tmp_path, cell=cell)
    assert result.code == 1
    assert result.out == ""
    assert result.err == f"variants: error: {tmp_path / 'rnet.spice'} has no MIM capacitor from V1 to VSS (C1)\n"
    assert list(out.iterdir()) == []


def test_plain_capacitor_is_not_c1(tmp_path):
    cell = CELL.replace("XC1A V1 VSS sky130_fd_pr__cap_mim_m3_1", "CC1A V1 VSS 2p").replace(
        "XC1B V1 VSS\n+ sky130_fd_pr__cap_mim_m3_1", "XC1B V1 VSS\n+ sky130_fd_pr__res_high_po")
    result, _ = run_variants(tmp_path, cell=cell)
    assert result.code == 1
    assert "has no MIM capacitor from V1 to VSS (C1)" in result.err


@pytest.mark.parametrize("bench", [
    pytest.param(BENCH.replace("Xrnet ref fb1 v1 fb2 out 0 rnet\n", ""), id="no-xrnet"),
    pytest.param(BENCH.replace(" rnet\n", " rnet_c1\n"), id="other-subckt"),
    pytest.param(BENCH.replace(".include benches/macro_fixture.inc\n", ""), id="no-include"),
])
def test_unusable_bench(tmp_path, bench):
    result, out = run_variants(tmp_path, bench=bench)
    assert result.code == 1
    assert result.err == "variants: error: the loop bench has no Xrnet ... rnet instance or no .include line\n"
    assert not list(out.glob("loop_*.sp"))


def test_empty_bench(tmp_path):
    result, _ = run_variants(tmp_path, bench="")
    assert result.code == 1
    assert result.err == "variants: error: the loop bench is empty\n"


@pytest.mark.parametrize("missing", ["cell", "bench"])
def test_missing_input(tmp_path, missing):
    texts = {"cell": CELL, "bench": BENCH}
    texts[missing] = None
    result, out = run_variants(tmp_path, **texts)
    assert result.code == 1
    assert result.err.startswith("variants: error: [Errno 2] No such file or directory")
    assert str(tmp_path / ("rnet.spice" if missing == "cell" else "loop.sp")) in result.err
    assert list(out.iterdir()) == []
