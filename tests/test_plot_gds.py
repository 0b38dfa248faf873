import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/plot_gds.py"

spec = importlib.util.spec_from_file_location("plot_gds", SCRIPT)
plot_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_gds)


def write_gds(path, name="demo", boxes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# Two overlapping Metal1 boxes (union 8 um2, 9 if left unmerged), a 1 um2 MIM and a
# shape on MIM's layer number with another datatype, which is not MIM.
KNOWN = [(8, 0, (0, 0, 2, 3)), (8, 0, (1, 0, 4, 1)), (36, 0, (-1, 5, 0, 6)), (36, 1, (10, 10, 12, 12))]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=120)


def test_known_areas_and_box(tmp_path):
    gds = write_gds(tmp_path / "demo.gds", boxes=KNOWN)
    shapes, box, name = plot_gds.layer_polygons(gds)
    assert name == "demo"
    assert sorted(shapes) == ["MIM", "Metal1"]
    assert sum(plot_gds.area_um2(polygon) for polygon in shapes["Metal1"]) == pytest.approx(8.0)
    assert sum(plot_gds.area_um2(polygon) for polygon in shapes["MIM"]) == pytest.approx(1.0)
    assert box == pytest.approx((-1, 0, 12, 12))


def test_png_is_written_and_small(tmp_path):
    gds = write_gds(tmp_path / "demo.gds", boxes=KNOWN)
    png = tmp_path / "demo.png"
    result = run(gds, png)
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 150_000


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 20)
    result = run(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert "unreadable GDS" in result.stderr
    assert not (tmp_path / "garbled.png").exists()


def test_gds_without_main_layers_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", name="bare", boxes=[(63, 0, (0, 0, 1, 1))])
    result = run(gds, tmp_path / "bare.png")
    assert result.returncode != 0
    assert "no shape on the main layers" in result.stderr


def test_wrong_cell_name_fails(tmp_path):
    gds = write_gds(tmp_path / "demo.gds", boxes=KNOWN)
    result = run(gds, tmp_path / "demo.png", "--cell", "other")
    assert result.returncode != 0
    assert "no top cell other" in result.stderr
