import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/net.sp"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)

# Ideal stand-ins with ref_net's ports. Conductances switched by code bits give a
# known code; a fixed R_a + R_b || C_b gives a known impedance at 625 MHz.
SWITCHED = """
.subckt ref_net ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd vss
rbase ref vss {{2*r}}
bcode ref vss i = v(ref)*(v({bit}) > 0.6 ? 1/(2*r) : 0)
bworse ref vss i = v(ref)*(v({worse}) > 0.6 ? 1/(10*r) : 0)
.ends
"""

NETWORK = """
.subckt ref_net ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd vss
ra ref middle 200
rb middle vss 128
cb middle vss 1p
.ends
"""


def run_net(tmp_path, standin, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    params = ".param vdd=1.2 " + " ".join(f"{name}={value}" for name, value in values.items())
    (tmp_path / "net.sp").write_text("\n".join([lines[0], params, standin, *lines[1:], ""]))
    result = subprocess.run(["ngspice", "-b", "net.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(log)}, log


def test_channel_input_impedance(tmp_path):
    status, figures, log = run_net(tmp_path, SWITCHED.format(bit="zqt4", worse="zqt0"), r=328)
    assert status == 0, log
    # the channel model with its pads: 82.0 ohm at DC, 80.4 - j18.6 ohm at 625 MHz
    assert figures["z_in_dc_ohm"] == pytest.approx(82.0, abs=0.1)
    assert figures["z_in_625_ohm"] == pytest.approx(abs(80.4 - 18.6j), abs=0.3)


def test_code_follows_the_bit_that_meets_four_z_in(tmp_path):
    status, figures, log = run_net(tmp_path, SWITCHED.format(bit="zqt4", worse="zqt0"), r=328)
    assert status == 0, log
    # bit 4 meets 4 Z_in(0) and bit 0 spoils it, so any chosen code has the one and not the other
    code = int(figures["zqt_code"])
    assert code & 16 and not code & 1
    assert figures["z_error_dc_pct"] == pytest.approx(0.0, abs=0.1)
    expected = abs(82.0 / figures["z_in_625_ohm"] - 1) * 100
    assert figures["z_error_625_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["z_error_pct"] == pytest.approx(max(figures["z_error_dc_pct"], expected), abs=0.1)


def test_network_twice_too_large(tmp_path):
    status, figures, log = run_net(tmp_path, SWITCHED.format(bit="zqt4", worse="vss"), r=656)
    assert status == 0, log
    assert figures["z_error_dc_pct"] == pytest.approx(100.0, abs=0.5)
    assert figures["z_error_pct"] >= figures["z_error_dc_pct"] - 1e-6


def test_known_network_at_625_mhz(tmp_path):
    status, figures, log = run_net(tmp_path, NETWORK)
    assert status == 0, log
    omega = 2 * math.pi * 625e6
    quarter = abs(200 + 128 / (1 + 1j * omega * 128 * 1e-12)) / 4
    assert figures["z_net_625_high_ohm"] == pytest.approx(quarter, rel=0.002)
    assert figures["z_net_625_low_ohm"] == pytest.approx(quarter, rel=0.002)
    assert figures["z_net_dc_high_ohm"] == pytest.approx(82.0, rel=0.002)
    expected = abs(quarter / figures["z_in_625_ohm"] - 1) * 100
    assert figures["z_error_625_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["z_error_pct"] == pytest.approx(expected, abs=0.05)


def test_missing_network_prints_no_figure(tmp_path):
    status, figures, log = run_net(tmp_path, "")
    assert "z_error_pct" not in figures
    assert status != 0 or "error" in log.lower()
