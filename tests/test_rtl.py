import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic can't be checked")
    return path


def elaborate(files):
    script = f"read_slang {' '.join(str(f) for f in files)}; hierarchy -check -top phy_ctrl; proc; check -assert"
    return subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=300)


def compile_icarus(files, output):
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "phy_ctrl", "-o", str(output)] + [str(f) for f in files]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def test_sources_present():
    assert ROOT / "rtl" / "phy_ctrl.sv" in RTL


def test_yosys_elaborates():
    result = elaborate(RTL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_icarus_compiles(tmp_path):
    result = compile_icarus(RTL, tmp_path / "phy_ctrl.vvp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "phy_ctrl.vvp").stat().st_size > 0


def test_broken_copy_is_refused(tmp_path):
    copies = []
    for source in RTL:
        target = tmp_path / source.name
        text = source.read_text()
        if source.name == "phy_ctrl.sv":
            text = text.replace("endmodule", "wire broken_net = undeclared_net;\nendmodule", 1)
        target.write_text(text)
        copies.append(target)
    assert elaborate(copies).returncode != 0
    assert compile_icarus(copies, tmp_path / "broken.vvp").returncode != 0
