import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Pins of the top level as the benches name them
PINS = {"vdd": "vdd_pin", "vss": "0", "inp": "inp", "inn": "inn", "ref": "ref", "out": "out", "pd": "pd"}

# The loop bench breaks each op-amp output with an injection source that is 0 V at DC
BREAKS = {"a1_drive": "v1", "a2_drive": "out"}


def elements(lines, rename):
    found = set()
    for line in lines:
        words = re.split(r"[$;]", line, maxsplit=1)[0].lower().split()
        if words and words[0][0] in "xc":
            found.add((words[0], *(rename.get(word, word) for word in words[1:])))
    return found


def top_level(path=ROOT / "benches" / "top_wire_loads.spice"):
    text = path.read_text().splitlines()
    body = text[text.index(next(line for line in text if line.lower().startswith(".subckt leeshift"))) + 1:]
    body = body[:next(index for index, line in enumerate(body) if line.lower().startswith(".ends"))]
    return elements(body, PINS)


def wire_loads(found):
    return {element for element in found if element[0].startswith("cw_")}


def loop_replica():
    text = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(text) if line.lower().startswith("xbias"))
    stop = next(index for index, line in enumerate(text) if line.startswith("* INJECTION"))
    return elements(text[start:stop], BREAKS)


def test_loop_bench_replica_equals_top_level():
    assert loop_replica() == top_level()


def test_replica_check_sees_a_difference():
    replica = loop_replica()
    assert ("cw_v1", "v1", "0", "10f") in replica
    assert replica - {("cw_v1", "v1", "0", "10f")} != top_level()


def test_estimated_copy_equals_drawn_top_level():
    # the drawn top cell's schematic holds no wire loads, the benches' copy holds them and nothing else besides
    drawn = top_level(ROOT / "cells" / "leeshift.spice")
    estimated = top_level()
    assert not wire_loads(drawn)
    assert wire_loads(estimated)
    assert estimated - wire_loads(estimated) == drawn


def test_copy_check_sees_a_swapped_port(tmp_path):
    text = (ROOT / "benches" / "top_wire_loads.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("Xa1 VDD VSS INN fb1 v1", "Xa1 VDD VSS fb1 INN v1"))
    estimated = top_level(swapped)
    assert estimated - wire_loads(estimated) != top_level(ROOT / "cells" / "leeshift.spice")
