import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/caps.sp"

# Ideal stand-ins with the cells' ports, so the deck's own fit runs on known capacitances.
# Every node has a DC path (1 Tohm leaks, 10 kohm for the mirror's diode at iref), since KLU
# finds the matrix singular on a node held by a capacitor or a current source alone.
STANDINS = """
.param vdd=1.2
.subckt sst_slice in fu fd zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss
rslice out vdd 400
.ends
.subckt sst_drv in quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss
cdrv out vss {cdrv}
rdrv out vss 1e12
.ends
.subckt replica_seg in quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss
crep out vss {crep}
rrep out vss 1e12
.ends
.subckt ref_net ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd vss
cnet ref vss {cnet}
ra ref middle {ra}
rb middle vss {rb}
cb middle vss {cb}
.ends
.subckt slicer inp inn clk tn5 tn4 tn3 tn2 tn1 tn0 tp5 tp4 tp3 tp2 tp1 tp0 iref q qb vdd vss
cinp inp vss {cslicer}
cinn inn vss {cslicer}
rinp inp vss 1e12
rinn inn vss 1e12
rq q vss 1e12
rqb qb vss 1e12
riref iref vss 10k
.ends
"""

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)


def run_caps(tmp_path, **values):
    """caps.sp with ideal cells, its measurement lines untouched; returns its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not line.startswith(".include"))
    params = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    (tmp_path / "caps.sp").write_text("\n".join([lines[0], params, STANDINS, body, ""]))
    result = subprocess.run(["ngspice", "-b", "caps.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


NETWORK = dict(ra=200, rb=129, cb="1.2636p", cslicer="8f", cdrv="400f")


@pytest.mark.parametrize("crep, error", [("97.865f", 3.0), ("89.135f", 3.0), ("110.96f", 12.0)])
def test_cref_error_of_known_capacitances(tmp_path, crep, error):
    # C_pad = 400 + 4 x 8 + 150 = 582 fF, C_ref = C_rep + 4 x 8 + 20 fF
    figures, log = run_caps(tmp_path, crep=crep, cnet="20f", **NETWORK)
    assert figures["cpad_ff"] == pytest.approx(582, abs=0.5), log
    cref = float(crep[:-1]) + 32 + 20
    assert figures["cref_ff"] == pytest.approx(cref, abs=0.2)
    assert figures["cref_error_pct"] == pytest.approx(error, abs=0.1)


def test_network_at_channel_scale(tmp_path):
    figures, log = run_caps(tmp_path, crep="97.865f", cnet="20f", **NETWORK)
    assert figures["net_ra_ohm"] == pytest.approx(50, rel=0.02), log
    assert figures["net_rb_ohm"] == pytest.approx(32.25, rel=0.02)
    assert figures["net_tau_ps"] == pytest.approx(163, rel=0.02)


def test_network_without_shunt_capacitance_gives_no_figure(tmp_path):
    figures, log = run_caps(tmp_path, crep="97.865f", cnet="1e-18", **NETWORK)
    assert "cref_error_pct" not in figures
    assert "no C_ref inside its search range" in log
