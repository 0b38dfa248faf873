import argparse
import json
import logging
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

BUILD = ROOT / "build" / "tb"
FULL_WIRES = 8
SMALL_WIRES = 2

# CASES
# The corners, the reset test and training run the full link. The other cases
# exercise per-wire logic that does not depend on the width, so they run at two
# wires to keep the bench within a few CPU-minutes.
CASES = (
    [("corner_tt", FULL_WIRES), ("corner_ss_hot", FULL_WIRES), ("corner_ff_cold", FULL_WIRES),
     ("reset_unknowns", FULL_WIRES),
     ("resistor_open", SMALL_WIRES), ("resistor_triple", SMALL_WIRES), ("iref_missing", SMALL_WIRES),
     ("far_absent_a", SMALL_WIRES), ("far_absent_b", SMALL_WIRES),
     ("reset_skew_a_first", SMALL_WIRES), ("reset_skew_b_first", SMALL_WIRES),
     ("drift_traffic", SMALL_WIRES), ("drift_idle", SMALL_WIRES),
     ("registers", SMALL_WIRES)]
    + [(f"rotation_{rotation}", SMALL_WIRES) for rotation in range(1, 16)]
)


class CannotRun(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise CannotRun("no SystemVerilog sources under rtl/")
    return files + [Path(__file__).resolve().parent / "link_tb.sv"]


def build_at(wires, directory, always):
    """A runner with the bench built at this width.

    Without always, the runner is only set up for a build that exists, so the
    cases of one run never recompile, even when a source changes meanwhile.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CannotRun("Icarus Verilog (iverilog, vvp) is not on PATH")
    runner = get_runner("icarus")
    directory.mkdir(parents=True, exist_ok=True)
    if not always:
        if not (directory / "sim.vvp").is_file():
            raise CannotRun(f"no build in {directory}")
        runner.log.setLevel(logging.ERROR)
    try:
        runner.build(sources=sources() if always else [], hdl_toplevel="link_tb", parameters={"WIRES": wires},
                     build_args=["-g2012"], timescale=("1ns", "1ps"), build_dir=directory, always=always,
                     log_file=directory / "build.log")
    except BaseException as error:
        raise CannotRun(f"Icarus build at WIRES = {wires} failed ({error!r}); see {directory / 'build.log'}") from error
    return runner


def run_case(name, wires, extra_env=None, build_dir=None, directory=None):
    """Runs one case in its own simulator; returns (failed, result) or raises CannotRun."""
    build_dir = build_dir or BUILD / f"wires{wires}"
    directory = directory or BUILD / "cases" / name
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    result_file = directory / "result.json"
    runner = build_at(wires, build_dir, always=False)
    environment = {"TB_RESULT": str(result_file)}
    environment.update(extra_env or {})
    try:
        runner.test(test_module="tb.test_link", hdl_toplevel="link_tb", hdl_toplevel_lang="verilog",
                    testcase=name, seed=1, build_dir=build_dir, test_dir=directory, results_xml="results.xml",
                    extra_env=environment, log_file=directory / "sim.log")
    except BaseException as error:
        raise CannotRun(f"simulation of {name} did not finish ({error!r}); see {directory / 'sim.log'}") from error
    try:
        tests, failed = get_results(directory / "results.xml")
    except RuntimeError as error:
        raise CannotRun(f"{name}: {error}") from error
    if tests != 1:
        raise CannotRun(f"{name}: {tests} results where one case ran")
    if not result_file.exists():
        if not failed:
            raise CannotRun(f"{name}: the case passed but wrote no result")
        return failed, {"notes": [], "figures": {}, "misses": [f"stopped by an exception, see {directory / 'sim.log'}"]}
    return failed, json.loads(result_file.read_text())


def summary(result):
    flags = [miss for miss in result["misses"] if "flagged status" in miss]
    if flags:
        return "; ".join(flags)
    if result["misses"]:
        return result["misses"][0]
    figures = result["figures"]
    parts = [f"{key} {value}" for key, value in figures.items()
             if not isinstance(value, (dict, list)) and not key.startswith("codes")]
    parts += [f"end {key[-1]} status {value['status']} at cycle {value['cycle']}"
              for key, value in figures.items() if key.startswith("flag_")]
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb logic bench: two phy_ctrl ends joined by the model")
    parser.add_argument("cases", nargs="*", help="case names (default: every case)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, help="builds and case folders (default build/tb)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or BUILD

    known = dict(CASES)
    chosen = arguments.cases or [name for name, _ in CASES]
    unknown = [name for name in chosen if name not in known]
    if unknown:
        parser.error(f"no such case: {', '.join(unknown)}")

    started = time.monotonic()
    try:
        for wires in sorted({known[name] for name in chosen}):
            build_at(wires, folder / f"wires{wires}", always=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            outcomes = list(pool.map(lambda name: run_case(name, known[name], build_dir=folder / f"wires{known[name]}",
                                                           directory=folder / "cases" / name), chosen))
    except CannotRun as error:
        print(f"logic bench can't run: {error}", file=sys.stderr)
        return 2

    failures = 0
    reset_unknowns = None
    print(f"{'case':22} {'wires':>5}  result")
    for name, (failed, result) in zip(chosen, outcomes):
        failures += bool(failed)
        print(f"{name:22} {known[name]:>5}  {'FAIL' if failed else 'pass'}  {summary(result)}")
        if name == "reset_unknowns":
            reset_unknowns = result["figures"].get("reset_unknowns")
    print(f"bench time {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    if "reset_unknowns" in chosen:
        if reset_unknowns is None:
            print("logic bench can't run: the reset test gave no count", file=sys.stderr)
            return 2
        print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
