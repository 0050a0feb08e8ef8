import re
import tomllib

from conftest import ROOT

CONFIG = ROOT / "signoff" / "leeshift_chop.toml"
GATES = ROOT / "build" / "chop" / "chop_clock.spice"
PREFIX = "sky130_fd_sc_hd__"


def configured():
    config = tomllib.loads(CONFIG.read_text())
    listed = {name for name in config["library"]["cells"] if name.startswith(PREFIX)}
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    return listed, extracted


def synthesised():
    assert GATES.is_file(), f"{GATES} is missing: make logic builds it"
    return set(re.findall(rf"\b({PREFIX}\w+)\s*$", GATES.read_text(), re.MULTILINE))


def test_every_standard_cell_of_the_gates_is_listed_and_taken_from_the_layout():
    listed, extracted = configured()
    assert synthesised() == listed
    assert listed == extracted


def test_the_chopped_top_level_names_both_blocks_and_the_core():
    text = (ROOT / "cells" / "leeshift_chop.spice").read_text()
    for cell in ("chop_clock", "chop_drive", "chop_switch", "leeshift"):
        assert re.search(rf"^X\w+ .* {cell}\s*$", text, re.MULTILINE), cell
