import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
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


def test_yosys_native_frontend_elaborates():
    # The flow's synthesis can read the sources with Yosys's own parser as well.
    files = " ".join(str(f) for f in RTL)
    script = f"read_verilog -defer -sv {files}; hierarchy -check -top phy_ctrl; proc; check -assert"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Latch inferred" not in result.stdout + result.stderr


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


# PAIR OF ENDS IN ICARUS
# tests/cases/phy_ctrl_pair_tb.sv joins two ends through a bit-level stand-in
# for the lane: deterministic slicers, a ZQ comparator at a fixed code and an
# edge slicer that turns late at a fixed delay code.
PAIR_TB = ROOT / "tests" / "cases" / "phy_ctrl_pair_tb.sv"
RESULT = re.compile(r"^RESULT status_a=(\d+) status_b=(\d+) cycles=(\d+)$", re.M)
DONE = re.compile(r"^DONE failures=(\d+)$", re.M)


PAIR_CASES = {
    "nominal": (),
    "b_late_8": ("+skew=8",),
    "a_late_8": ("+skew=-8", "+rotation=3"),
    "rotation_0": ("+rotation=0",),
    "rotation_15": ("+rotation=15", "+skew=3"),
    "rotation_9": ("+rotation=9",),
    "crossing_1": ("+soft", "+seed=1"),
    "crossing_2": ("+soft", "+seed=2"),
    "crossing_3": ("+soft", "+seed=3"),
    "crossing_4": ("+soft", "+seed=4"),
    "zq_open": ("+zq=99",),
    "zq_zero": ("+zq=0",),
    "forced": ("+forced",),
    "drift": ("+drift",),
    "prbs": ("+prbs",),
    "absent": ("+absent",),
    "lost": ("+lost",),
    "stuck": ("+stuck",),
}


def compile_pair(files, output):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "phy_ctrl_pair_tb",
               "-o", str(output), str(PAIR_TB)] + [str(f) for f in files]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def simulate(simulation, plusargs):
    return subprocess.run([tool("vvp"), "-n", str(simulation), *plusargs],
                          capture_output=True, text=True, timeout=600)


def parse_pair(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = RESULT.search(result.stdout)
    done = DONE.search(result.stdout)
    assert found and done, "the pair bench printed no result:\n" + result.stdout
    assert "FAIL" not in result.stdout, result.stdout
    assert int(done.group(1)) == 0, result.stdout
    return int(found.group(1)), int(found.group(2)), int(found.group(3))


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """Every case of the pair bench, run six at a time."""
    simulation = compile_pair(RTL, tmp_path_factory.mktemp("pair") / "pair.vvp")
    with ThreadPoolExecutor(max_workers=6) as pool:
        runs = {name: pool.submit(simulate, simulation, plusargs) for name, plusargs in PAIR_CASES.items()}
        return {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("case", ["nominal", "b_late_8", "a_late_8", "rotation_0", "rotation_15", "rotation_9"])
def test_pair_trains(pair, case):
    status_a, status_b, cycles = parse_pair(pair[case])
    assert (status_a, status_b) == (1, 1)
    assert 1140 <= cycles <= 1160


@pytest.mark.parametrize("case", ["crossing_1", "crossing_2", "crossing_3", "crossing_4"])
def test_pair_delay_search_with_a_code_at_the_crossing(pair, case):
    # A votes late with probability 0.15, 0.5 and 0.85 around its lock code,
    # and B votes at random at its own.
    status_a, status_b, _ = parse_pair(pair[case])
    assert (status_a, status_b) == (1, 1)


@pytest.mark.parametrize("case", ["zq_open", "zq_zero"])
def test_pair_zq_end_stop_fails_in_its_slot(pair, case):
    status_a, status_b, cycles = parse_pair(pair[case])
    assert status_a == 2
    assert 32 <= cycles < 192


@pytest.mark.parametrize("case", ["forced", "drift", "prbs"])
def test_pair_registers_tracking_and_counters(pair, case):
    status_a, status_b, _ = parse_pair(pair[case])
    assert (status_a, status_b) == (1, 1)


def test_pair_far_end_absent(pair):
    status_a, _, cycles = parse_pair(pair["absent"])
    assert status_a == 7
    assert 192 <= cycles < 496


def test_pair_far_clock_lost_fails_the_trims_of_that_end(pair):
    # B trims in trims B, and its verdict comes in the delay slot's guard.
    # B then stays quiet, so A can't align.
    status_a, status_b, cycles = parse_pair(pair["lost"])
    assert status_b == 7
    assert status_a in (0, 10)


def test_pair_no_edges(pair):
    status_a, _, cycles = parse_pair(pair["stuck"])
    assert status_a == 8
    assert 800 <= cycles < 976


def test_trim_fault_is_caught(tmp_path):
    patch = ROOT / "tests" / "faults" / "trim_sar_wrong_way.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    for source in RTL:
        (copy / "rtl" / source.name).write_text(source.read_text())
    applied = subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    simulation = compile_pair(sorted((copy / "rtl").glob("*.sv")), tmp_path / "pair.vvp")
    status_a, _, cycles = parse_pair(simulate(simulation, ()))
    assert status_a == 5
    assert 192 <= cycles < 496
