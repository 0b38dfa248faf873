import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/finish_gds.py"

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def um(value):
    return round(value * 1000)


def resistor_cell(layout, name, width, length):
    """A resistor as Magic writes it: body on PolyRes, heads on GatPoly."""
    cell = layout.create_cell(name)
    head = 0.43
    cell.shapes(layout.layer(*POLYRES)).insert(db.Box(0, 0, um(width), um(length)))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, -um(head), um(width), 0))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, um(length), um(width), um(length + head)))
    return cell


def build(path):
    """Two rppd 0.2 um apart, one rhigh far off, one transistor gate."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rppd = resistor_cell(layout, "rppd_A1", 0.5, 5.0)
    rhigh = resistor_cell(layout, "rhigh_B2", 0.5, 3.0)
    top.insert(db.CellInstArray(rppd.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(rppd.cell_index(), db.Trans(um(0.5 + 2 * 0.18 + 0.2), 0)))
    top.insert(db.CellInstArray(rhigh.cell_index(), db.Trans(um(10), 0)))
    top.shapes(layout.layer(*GATPOLY)).insert(db.Box(um(20), 0, um(20.13), um(1)))
    layout.write(str(path))


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=60)


def test_extblock_and_nsd_lie_exactly_over_the_resistors(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    build(source)
    result = run(source, target)
    assert result.returncode == 0, result.stderr

    # both rppd under one block, since 0.2 um between them is under EXTB.b
    expected = db.Region()
    expected.insert(db.Box(um(-0.18), um(-0.43 - 0.18), um(0.5 + 0.18 + 0.5 + 2 * 0.18 + 0.2), um(5.43 + 0.18)))
    expected.insert(db.Box(um(10 - 0.18), um(-0.43 - 0.18), um(10.5 + 0.18), um(3.43 + 0.18)))
    assert (region(target, EXTBLOCK) ^ expected).is_empty()

    rhigh = db.Region(db.Box(um(10 - 0.18), um(-0.43 - 0.18), um(10.5 + 0.18), um(3.43 + 0.18)))
    assert (region(target, NSD) ^ rhigh).is_empty()

    gate = db.Region(db.Box(um(20), 0, um(20.13), um(1)))
    assert region(target, EXTBLOCK).interacting(gate).is_empty()


def test_drawn_layers_are_kept(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    build(source)
    assert run(source, target).returncode == 0
    for layer in (GATPOLY, POLYRES):
        assert (region(source, layer) ^ region(target, layer)).is_empty()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_garbled_input_fails(tmp_path):
    source = tmp_path / "in.gds"
    build(source)
    source.write_bytes(source.read_bytes()[:40])
    result = run(source, tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_missing_argument_fails(tmp_path):
    assert run(tmp_path / "in.gds").returncode != 0
