import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}
LEVELS = ["sst_drv", "replica_seg", "clk_path", "lane_tx", "lane_rx", "clk_lane_tx", "zq_cal"]


def listed_cells():
    config = tomllib.loads((ROOT / "signoff/duplex.toml").read_text())
    return config["library"]["cells"]


def instances(text):
    """Element lines of a netlist, continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line for line in lines if not line.startswith(".")]


def kit_only(text, own_cells):
    """Elements that are neither a kit device nor a subcircuit of the project."""
    wrong = []
    for line in instances(text):
        fields = line.split()
        if fields[0][0].lower() != "x":
            wrong.append(line)
            continue
        names = [field for field in fields[1:] if "=" not in field]
        if names[-1] not in KIT_DEVICES | set(own_cells):
            wrong.append(line)
    return wrong


# LEAF CELLS

@pytest.mark.parametrize("cell", listed_cells())
def test_leaf_cell_holds_only_kit_devices(cell):
    path = ROOT / "build/netlist" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    text = path.read_text()
    assert re.search(rf"^\*\*\.subckt {cell}\b", text, re.M), f"{cell}: no subcircuit header"
    assert not kit_only(text, []), f"{cell}: {kit_only(text, [])}"


@pytest.mark.parametrize("level", LEVELS)
def test_level_holds_cells_and_kit_devices(level):
    text = (ROOT / "spice" / f"{level}.spice").read_text()
    assert not kit_only(text, listed_cells() + LEVELS)


# THE CHECK ITSELF

def test_ideal_source_is_refused():
    text = "**.subckt nokit a b\nXM1 a b b b sg13_lv_nmos w=1u l=0.13u\nV1 a 0 1.2\nE1 b 0 a 0 2\n"
    assert len(kit_only(text, [])) == 2


def test_unknown_model_is_refused():
    text = "XR1 a b sub! nokit_resistor w=1u l=1u\nXC1 a 0 cparasitic C=1f\n"
    assert kit_only(text, []) == ["XR1 a b sub! nokit_resistor w=1u l=1u"]


def test_continuation_lines_are_joined():
    text = "XM1 a b\n+ c c sg13_lv_pmos w=1u l=0.13u\nXM2 a b\n+ c c nokit_fet w=1u\n"
    assert kit_only(text, []) == ["XM2 a b  c c nokit_fet w=1u"]
