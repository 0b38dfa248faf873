import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/clkpins.sp"
STANDINS = Path(__file__).parent / "cases/clkpins_standins.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
RUNNING = "pulse(0 {vdd} 2.5n 40p 40p 1.56n 3.2n)"
VDD = 1.14


def run_pins(tmp_path, slicer, ck0, ck2, ck2_source=RUNNING):
    """clkpins.sp on the stand-ins, its control block untouched: its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    standins = STANDINS.read_text()
    for name, value in (("SLICER", slicer), ("CK0", ck0), ("CK2", ck2), ("CK2_SOURCE", ck2_source)):
        standins = standins.replace(f"@{name}@", str(value))
    lines = DECK.read_text().splitlines()
    (tmp_path / "clkpins.sp").write_text("\n".join([lines[0], f".param vdd={VDD}", standins] + lines[1:] + [""]))
    result = subprocess.run(["ngspice", "-b", "clkpins.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


def test_each_pin_reads_its_own_capacitance(tmp_path):
    figures, log = run_pins(tmp_path, 40.0, 16.0, 8.0)
    assert figures["slicer_clk_pin_ff"] == pytest.approx(40.0, rel=0.005)
    assert figures["des4_ck0_pin_ff"] == pytest.approx(16.0, rel=0.005)
    assert figures["des4_ck2_pin_ff"] == pytest.approx(8.0, rel=0.005)
    assert "error" not in log


def test_pins_in_the_other_order(tmp_path):
    figures, _ = run_pins(tmp_path, 12.0, 9.0, 30.0)
    assert figures["slicer_clk_pin_ff"] == pytest.approx(12.0, rel=0.005)
    assert figures["des4_ck0_pin_ff"] == pytest.approx(9.0, rel=0.005)
    assert figures["des4_ck2_pin_ff"] == pytest.approx(30.0, rel=0.005)


@pytest.mark.parametrize("source", ["0", "pulse(0 {vdd} 2.5n 40p 40p 2.36n 4.8n)"])
def test_a_phase_that_stops_or_runs_at_another_rate_gives_no_figure(tmp_path, source):
    figures, log = run_pins(tmp_path, 40.0, 16.0, 8.0, ck2_source=source)
    assert "des4_ck2_pin_ff" not in figures
    assert "error: clkpins: 1 measures failed" in log
    assert figures["des4_ck0_pin_ff"] == pytest.approx(16.0, rel=0.005)
