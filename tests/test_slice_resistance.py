import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/slice.sp"
STANDINS = Path(__file__).parent / "cases/slice_standins.spice"
VDD = 1.2
CODES = np.arange(32)

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
SLICE_OHM = re.compile(r"^slice_ohm = ([-+0-9.eE]+)\s*$", re.M)

UP = dict(g0=1 / 1500, gs=1 / 6500, b0=0.05, b1=0.0, rp=300.0)
DOWN = dict(g0=1 / 1600, gs=1 / 10200, b0=0.03, b1=0.0, rp=330.0)


def resistance(side, volts, code=CODES):
    """Stand-in slice resistance with volts across it."""
    return (1 + (side["b0"] + side["b1"] * code) * volts) / (side["g0"] + side["gs"] * code)


def nearest(side):
    return int(np.argmin(np.abs((resistance(side, 0.2) + resistance(side, 0.5)) / 2 - 400)))


def flatness(side, code):
    return abs(resistance(side, 0.2, code) / resistance(side, 0.5, code) - 1) * 100


def poly_share(side, code):
    return side["rp"] / resistance(side, 0.5, code) * 100


def run_slice(tmp_path, up, down, text_edit=None):
    """slice.sp on the stand-in slice, its control block untouched; returns its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    values = {f"up_{key}": value for key, value in up.items()}
    values.update({f"dn_{key}": value for key, value in down.items()})
    params = ".param vdd=1.2 " + " ".join(f"{name}={value!r}" for name, value in values.items())
    standins = STANDINS.read_text()
    if text_edit:
        standins = text_edit(standins)
    lines = DECK.read_text().splitlines()
    (tmp_path / "slice.sp").write_text("\n".join([lines[0], params, standins] + lines[1:] + [""]))
    result = subprocess.run(["ngspice", "-b", "slice.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(log)}, log, result.returncode


# RESISTANCE AT THE ZQ CODE

def test_codes_and_resistances_of_known_slices(tmp_path):
    figures, log, status = run_slice(tmp_path, UP, DOWN)
    assert status == 0, log
    assert (nearest(UP), nearest(DOWN)) == (12, 19)
    assert figures["slice_up_code"] == 12, log
    assert figures["slice_dn_code"] == 19
    assert figures["slice_up_ohm"] == pytest.approx(1.0175 / (UP["g0"] + 12 * UP["gs"]), rel=1e-4)
    assert figures["slice_dn_ohm"] == pytest.approx(1.0105 / (DOWN["g0"] + 19 * DOWN["gs"]), rel=1e-4)


def zq_code(side, pull_up):
    """Code whose divider against the 400 ohm precision resistor sits nearest VDD/2."""
    def divider(code):
        g = side["g0"] + side["gs"] * code
        b = side["b0"] + side["b1"] * code
        # slice voltage V: V g / (1 + b V) = (VDD - V) / 400
        volts = brentq(lambda v: v * g / (1 + b * v) - (VDD - v) / 400.0, 0.0, VDD)
        return VDD - volts if pull_up else volts
    return int(np.argmin([abs(divider(code) - VDD / 2) for code in CODES]))


def slice_ohm(log):
    return [float(value) for value in SLICE_OHM.findall(log)]


def test_slice_ohm_at_the_codes_found_against_the_precision_resistor(tmp_path):
    up = dict(UP, b0=0.3)
    figures, log, status = run_slice(tmp_path, up, DOWN)
    assert status == 0, log
    codes = zq_code(up, True), zq_code(DOWN, False)
    assert codes != (nearest(up), nearest(DOWN))
    assert (figures["slice_zq_up_code"], figures["slice_zq_dn_code"]) == codes
    expected = [(resistance(up, 0.2, codes[0]) + resistance(up, 0.5, codes[0])) / 2,
                (resistance(DOWN, 0.2, codes[1]) + resistance(DOWN, 0.5, codes[1])) / 2]
    assert slice_ohm(log) == pytest.approx(expected, rel=1e-4), log


def test_model_tables_at_both_operating_points(tmp_path):
    figures, log, status = run_slice(tmp_path, UP, DOWN)
    assert status == 0, log
    for code in (0, 7, 31):
        assert figures[f"slice_up_low_ohm_c{code:02d}"] == pytest.approx(resistance(UP, 0.227, code), rel=1e-4)
        assert figures[f"slice_up_high_ohm_c{code:02d}"] == pytest.approx(resistance(UP, 0.455, code), rel=1e-4)
        assert figures[f"slice_dn_low_ohm_c{code:02d}"] == pytest.approx(resistance(DOWN, 0.227, code), rel=1e-4)
        assert figures[f"slice_dn_high_ohm_c{code:02d}"] == pytest.approx(resistance(DOWN, 0.455, code),
                                                                           rel=1e-4)


# FLATNESS, WORST OF BOTH SIDES AND BOTH CODES

def test_flatness_worst_on_the_pull_up(tmp_path):
    up = dict(UP, b0=0.10)
    figures, log, status = run_slice(tmp_path, up, DOWN)
    assert status == 0, log
    expected = flatness(up, nearest(up))
    assert expected == pytest.approx(3 / 1.05, rel=1e-6)
    assert figures["slice_flat_pct"] == pytest.approx(expected, rel=5e-3), log


def test_flatness_worst_on_the_pull_down_at_mid_code(tmp_path):
    down = dict(DOWN, b0=0.15, b1=-0.005)
    figures, log, status = run_slice(tmp_path, UP, down)
    assert status == 0, log
    code = nearest(down)
    assert code != 16
    expected = flatness(down, 16)
    assert expected > max(flatness(down, code), flatness(UP, nearest(UP)), flatness(UP, 16))
    assert figures["slice_flat_pct"] == pytest.approx(expected, rel=5e-3), log


# POLY SHARE, LOWER OF BOTH SIDES

@pytest.mark.parametrize("up_rp, down_rp", [(250.0, 330.0), (330.0, 250.0)])
def test_poly_share_takes_the_lower_side(tmp_path, up_rp, down_rp):
    up, down = dict(UP, rp=up_rp), dict(DOWN, rp=down_rp)
    figures, log, status = run_slice(tmp_path, up, down)
    assert status == 0, log
    expected = min(poly_share(up, nearest(up)), poly_share(down, nearest(down)))
    assert figures["slice_rppd_pct"] == pytest.approx(expected, rel=1e-4), log


# CODE RANGE, WEAKER SIDE AT CODE 0 AND STRONGER AT CODE 31

@pytest.mark.parametrize("up_g0, down_g0", [(1 / 1500, 1 / 1600), (1 / 1600, 1 / 1500)])
def test_code_range_ends(tmp_path, up_g0, down_g0):
    up, down = dict(UP, g0=up_g0), dict(DOWN, g0=down_g0)
    figures, log, status = run_slice(tmp_path, up, down)
    assert status == 0, log
    low = min((resistance(up, 0.2, 0) + resistance(up, 0.5, 0)) / 2,
              (resistance(down, 0.2, 0) + resistance(down, 0.5, 0)) / 2)
    high = max((resistance(up, 0.2, 31) + resistance(up, 0.5, 31)) / 2,
               (resistance(down, 0.2, 31) + resistance(down, 0.5, 31)) / 2)
    assert figures["zq_low_ohm"] == pytest.approx(low, rel=1e-4), log
    assert figures["zq_high_ohm"] == pytest.approx(high, rel=1e-4)


# FAILURES

def test_range_that_misses_400_ohm_gives_no_slice_figures(tmp_path):
    figures, log, status = run_slice(tmp_path, dict(UP, gs=1 / 60000), DOWN)
    assert "slice_up_ohm" not in figures, log
    assert "slice_flat_pct" not in figures
    assert slice_ohm(log) == []
    assert "end stop" in log


def test_open_pull_down_gives_no_slice_figures(tmp_path):
    figures, log, status = run_slice(tmp_path, UP, dict(DOWN, g0=0.0, gs=0.0))
    assert "slice_dn_ohm" not in figures, log
    assert "slice_up_ohm" not in figures
    assert slice_ohm(log) == []


def test_missing_poly_node_fails(tmp_path):
    figures, log, status = run_slice(tmp_path, UP, DOWN, lambda text: text.replace("dpb", "poly_top"))
    assert "slice_rppd_pct" not in figures, log
    assert "Error" in log
