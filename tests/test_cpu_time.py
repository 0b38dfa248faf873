import json
import os
import shutil
import subprocess
import sys
import time

import pytest

from duplex import cpu_time
from duplex.cpu_time import (CpuError, Place, Watcher, bench_rows, format_table, main, place_of, read_marks,
                             read_record, read_runs, split_point)

TICK = cpu_time.TICK


class FakeProc:
    """A /proc of stat lines, working folders and environments written by the test."""

    def __init__(self, folder):
        self.path = folder / "proc"
        self.path.mkdir()

    def set(self, pid, start, parent, own, waited=0.0, cwd="/work/project", environment=None):
        folder = self.path / str(pid)
        folder.mkdir(exist_ok=True)
        user, system = round(0.75 * own * TICK), round(own * TICK) - round(0.75 * own * TICK)
        waited_user, waited_system = round(waited * TICK), 0
        (folder / "stat").write_text(f"{pid} (some name) S {parent} 0 0 0 0 0 0 0 0 0 {user} {system} "
                                     f"{waited_user} {waited_system} 20 0 1 0 {start} 0 0\n")
        if not (folder / "cwd").is_symlink():
            (folder / "cwd").symlink_to(cwd)
        text = b"PATH=/usr/bin\0" + b"".join(f"{k}={v}\0".encode() for k, v in (environment or {}).items())
        (folder / "environ").write_bytes(text)
        (folder / "cmdline").write_bytes(b"tool\0-b\0")

    def end(self, pid):
        shutil.rmtree(self.path / str(pid))


@pytest.fixture
def proc(tmp_path):
    return FakeProc(tmp_path)


ROOT = "/work/project/build/signoff"


def figures(watcher):
    record = watcher.record(True)
    return {(tree["config"], tree["fault"], tree["part"], tree["point"]): tree["cpu_s"] for tree in record["trees"]}


# PLACES

@pytest.mark.parametrize("path, place", [
    (f"{ROOT}/duplex/spec/caps/tt", Place("duplex", "", "caps", "tt")),
    (f"{ROOT}/duplex/spec/blocks/ss_hot/zq_table", Place("duplex", "", "blocks", "ss_hot")),
    (f"{ROOT}/duplex/spec/zq/ff_cold_sample_12", Place("duplex", "", "zq", "ff_cold_sample_12")),
    (f"{ROOT}/duplex/faults/copy_bank_off/run/spec/clkpath/tt", Place("duplex", "copy_bank_off", "clkpath", "tt")),
    (f"{ROOT}/duplex/faults/copy_bank_off", Place("duplex", "copy_bank_off", "other", "")),
    (f"{ROOT}/sst_slice/cells/sst_slice", Place("sst_slice", "", "cells", "")),
    (f"{ROOT}", None),
    ("/work/project", None),
    ("/work/project/build/signoffx/duplex/spec/caps/tt", None),
])
def test_place_of(path, place):
    assert place_of(path, ROOT) == place


@pytest.mark.parametrize("point, corner, sample", [
    ("tt", "tt", None), ("ss_hot_sample_3", "ss_hot", 3), ("ff_cold", "ff_cold", None), ("ff_cold_sample_30", "ff_cold", 30),
])
def test_split_point(point, corner, sample):
    assert split_point(point) == (corner, sample)


# WATCHER ON A WRITTEN /proc

def test_deck_run_and_its_launcher(proc):
    proc.set(100, 10, 1, 2.0)
    proc.set(200, 50, 100, 1.0, cwd=f"{ROOT}/duplex/spec/caps/tt")
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    proc.set(200, 50, 100, 7.5, cwd=f"{ROOT}/duplex/spec/caps/tt")
    proc.set(100, 10, 1, 2.5)
    watcher.scan()
    proc.end(200)
    proc.set(100, 10, 1, 2.6, waited=7.6)
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "caps", "tt"): 7.5}
    assert [launcher["cpu_s"] for launcher in watcher.record(True)["launchers"]] == [2.6]


def test_first_and_last_read_of_each_tree(proc):
    moments = iter([100.0, 101.0, 110.0, 125.0, 140.0])
    proc.set(100, 10, 1, 1.0)
    proc.set(200, 50, 100, 1.0, cwd=f"{ROOT}/duplex/spec/caps/tt")
    watcher = Watcher(ROOT, proc.path, clock=lambda: next(moments))
    watcher.scan()
    proc.set(201, 60, 100, 1.0, cwd=f"{ROOT}/duplex/spec/ser4/tt")
    watcher.scan()
    proc.end(200)
    watcher.scan()
    proc.end(201)
    watcher.scan()
    spans = {tree["part"]: (tree["first_s"], tree["last_s"]) for tree in watcher.record(True)["trees"]}
    assert spans == {"caps": (1.0, 10.0), "ser4": (10.0, 25.0)}


def test_a_process_that_ends_between_reads_loses_only_its_last_interval(proc):
    proc.set(100, 10, 1, 1.0)
    proc.set(200, 50, 100, 4.0, cwd=f"{ROOT}/duplex/spec/zq/tt_sample_1")
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    proc.end(200)                      # it went on to 4.2 s before it ended
    proc.set(100, 10, 1, 1.0, waited=4.2)
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "zq", "tt_sample_1"): 4.0}


def test_command_counts_its_waited_children_once(proc):
    lane = f"{ROOT}/duplex/spec/lane/ss_hot"
    proc.set(100, 10, 1, 1.0)
    proc.set(300, 20, 100, 0.5, environment={"SIGNOFF_DIR": lane})
    proc.set(301, 30, 300, 2.0, cwd=f"{lane}/echo")
    proc.set(302, 40, 301, 3.0, cwd="/tmp")
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "lane", "ss_hot"): 5.5}

    # the grandchild is waited for, then the child, and a third child lives and ends between reads
    proc.end(302)
    proc.set(301, 30, 300, 2.5, waited=3.0, cwd=f"{lane}/echo")
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "lane", "ss_hot"): 6.0}
    proc.end(301)
    proc.set(300, 20, 100, 0.75, waited=5.5 + 1.25, environment={"SIGNOFF_DIR": lane})
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "lane", "ss_hot"): 7.5}
    assert watcher.record(True)["trees"][0]["processes"] == 3


def test_relative_signoff_dir_is_taken_from_the_working_folder(proc):
    proc.set(100, 10, 1, 1.0)
    proc.set(300, 20, 100, 0.5, cwd="/work/project", environment={"SIGNOFF_DIR": "build/signoff/duplex/spec/logic/tt"})
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "logic", "tt"): 0.5}


@pytest.mark.parametrize("caps, zq", [(1.0, 4.0), (4.0, 1.0)])
def test_unequal_benches_keep_their_own_figures(proc, caps, zq):
    proc.set(100, 10, 1, 1.0)
    proc.set(200, 50, 100, caps, cwd=f"{ROOT}/duplex/spec/caps/tt")
    proc.set(201, 51, 100, zq, cwd=f"{ROOT}/duplex/spec/zq/tt_sample_1")
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "caps", "tt"): caps, ("duplex", "", "zq", "tt_sample_1"): zq}


def test_a_reused_pid_is_a_new_process(proc):
    proc.set(100, 10, 1, 1.0)
    proc.set(200, 50, 100, 3.0, cwd=f"{ROOT}/duplex/spec/caps/tt")
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    proc.end(200)
    watcher.scan()
    proc.set(200, 90, 100, 0.5, cwd=f"{ROOT}/duplex/spec/des4/ff_cold")
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "caps", "tt"): 3.0, ("duplex", "", "des4", "ff_cold"): 0.5}


def test_a_process_seen_before_its_exec_is_placed_at_a_later_read(proc):
    proc.set(100, 10, 1, 1.0)
    proc.set(300, 20, 100, 0.0)
    watcher = Watcher(ROOT, proc.path)
    watcher.scan()
    assert figures(watcher) == {}
    proc.set(300, 20, 100, 2.0, environment={"SIGNOFF_DIR": f"{ROOT}/duplex/spec/offset/tt_sample_2"})
    watcher.scan()
    assert figures(watcher) == {("duplex", "", "offset", "tt_sample_2"): 2.0}


def test_a_process_outside_signoff_is_not_counted(proc):
    proc.set(100, 10, 1, 9.0)
    proc.set(101, 11, 100, 9.0, cwd="/work/project/build/gds")
    watcher = Watcher(ROOT, proc.path)
    for _ in range(cpu_time.LOOKS + 1):
        watcher.scan()
    assert figures(watcher) == {} and watcher.record(True)["launchers"] == []


def test_samples_corners_and_fault_reruns_are_summed():
    record = {"trees": [
        {"config": "duplex", "fault": "", "part": "zq", "point": p, "cpu_s": s, "processes": 2, "first_s": first,
         "last_s": first + 10.0}
        for p, s, first in (("tt_sample_1", 4.0, 30.0), ("tt_sample_2", 5.0, 12.0), ("ss_hot_sample_1", 6.5, 50.0))] + [
        {"config": "duplex", "fault": "copy_bank_off", "part": "clkpath", "point": "ff_cold", "cpu_s": 20.0, "processes": 1,
         "first_s": 0.0, "last_s": 0.0}]}
    rows = bench_rows(record)
    assert rows[("duplex", "", "zq")]["corners"] == {"tt": 9.0, "ss_hot": 6.5}
    assert len(rows[("duplex", "", "zq")]["points"]) == 3
    assert rows[("duplex", "copy_bank_off", "clkpath")]["corners"] == {"ff_cold": 20.0}
    assert (rows[("duplex", "", "zq")]["first"], rows[("duplex", "", "zq")]["last"]) == (12.0, 60.0)


# WATCHER ON THIS MACHINE'S /proc
# /proc counts whole clock ticks, so a figure can sit a few ticks below the burnt time.

BURN = "import sys, time\nwhile time.process_time() < float(sys.argv[1]): pass\nprint('burnt', flush=True)\nsys.stdin.read()\n"
BURN_AND_END = "import sys, time\nwhile time.process_time() < float(sys.argv[1]): pass\n"
WAIT_FOR_CHILD = ("import subprocess, sys\nsubprocess.run([sys.executable, '-c', sys.argv[2], sys.argv[1]], check=True)\n"
                  "print('burnt', flush=True)\nsys.stdin.read()\n")


def test_processes_that_burn_a_known_cpu_time(tmp_path):
    root = tmp_path / "build/signoff"
    folders = {name: root / "duplex/spec" / name for name in ("caps/tt", "zq/tt_sample_1", "lane/tt")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    watcher = Watcher(root)
    watcher.scan()
    environment = dict(os.environ, SIGNOFF_DIR=str(folders["lane/tt"]))
    held = subprocess.Popen([sys.executable, "-c", BURN, "0.6"], cwd=folders["caps/tt"], text=True,
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    ending = subprocess.Popen([sys.executable, "-c", BURN_AND_END, "0.9"], cwd=folders["zq/tt_sample_1"])
    command = subprocess.Popen([sys.executable, "-c", WAIT_FOR_CHILD, "0.3", BURN_AND_END], cwd=tmp_path,
                               env=environment, text=True, stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    try:
        for count in range(2000):
            watcher.scan()
            if ending.poll() is not None and count > 5:
                break
            time.sleep(0.01)
        assert held.stdout.readline() == "burnt\n" and command.stdout.readline() == "burnt\n"
        watcher.scan()
        watcher.scan()
    finally:
        for process in (held, command):
            process.communicate("")
        ending.wait()
    found = figures(watcher)
    assert 0.57 <= found[("duplex", "", "caps", "tt")] <= 0.75
    assert 0.6 <= found[("duplex", "", "zq", "tt_sample_1")] <= 1.0
    assert 0.28 <= found[("duplex", "", "lane", "tt")] <= 0.5
    assert watcher.record(True)["launchers"][0]["cpu_s"] >= 0


# FAILURES

def test_no_proc_fails(tmp_path):
    with pytest.raises(CpuError):
        Watcher(ROOT, tmp_path / "nowhere").scan()
    (tmp_path / "empty").mkdir()
    with pytest.raises(CpuError):
        Watcher(ROOT, tmp_path / "empty").scan()


def test_garbled_stat_fails(proc):
    proc.set(100, 10, 1, 1.0)
    (proc.path / "100" / "stat").write_text("100 (name) S 1 0 0 zero\n")
    with pytest.raises(CpuError):
        Watcher(ROOT, proc.path).scan()


def test_watch_without_proc_leaves_a_failed_record(tmp_path):
    out = tmp_path / "cpu.json"
    assert main(["watch", ROOT, str(out), "--proc", str(tmp_path / "nowhere")]) == 1
    with pytest.raises(CpuError, match="stopped"):
        read_record(out)


# TABLE

def ledger(*marks):
    text = ""
    for label, seconds, user, system in marks:
        text += f"mark {label} {seconds}\n0m0.010s 0m0.002s\n{int(user // 60)}m{user % 60:.3f}s {int(system // 60)}m{system % 60:.3f}s\n"
    return text


MARKS = ledger(("start", 0, 0.0, 0.0), ("make_test_and_layout", 240, 300.0, 20.0), ("signoff_runs", 3300, 9100.0, 330.0),
               ("end", 3301, 9110.0, 330.5))

# Each sign-off run's own ledger, written by its subshell, so its CPU starts at zero.
RUNS = {"duplex": ledger(("start", 240, 0.0, 0.0), ("end", 3240, 8700.0, 300.0)),
        "ref_net": ledger(("start", 240, 0.0, 0.0), ("end", 300, 100.0, 10.0))}


def run_files(folder, runs=RUNS):
    folder.mkdir(exist_ok=True)
    for name, text in runs.items():
        (folder / name).write_text(text)
    return [folder / name for name in runs]


def test_read_marks():
    marks = read_marks(MARKS)
    assert [m[0] for m in marks] == ["start", "make_test_and_layout", "signoff_runs", "end"]
    assert marks[2][1] == 3300 and marks[2][2] == pytest.approx(9430.0, abs=0.01)


@pytest.mark.parametrize("text", [
    "",
    MARKS.replace("mark end", "mark later"),
    MARKS.replace("mark start 0", "mark start"),
    MARKS.replace("151m40.000s", "151m40.000"),
    ledger(("start", 0, 10.0, 0.0), ("signoff_runs", 100, 5.0, 0.0), ("end", 101, 6.0, 0.0)),
    ledger(("start", 50, 0.0, 0.0), ("end", 10, 1.0, 0.0)),
])
def test_bad_marks_fail(text):
    with pytest.raises(CpuError):
        read_marks(text)


def record_of(trees, launchers=(), **changes):
    record = {"root": ROOT, "interval_s": 0.25, "reads": 1000, "complete": True, "error": None, "wall_s": 3000.0,
              "watcher_cpu_s": 12.0, "trees": list(trees), "launchers": list(launchers)}
    record.update(changes)
    return record


def tree(part, point, cpu, config="duplex", fault="", first=0.0, last=60.0):
    return {"config": config, "fault": fault, "part": part, "point": point, "cpu_s": cpu, "processes": 1, "command": "x",
            "first_s": first, "last_s": last}


def test_table_known_answer(tmp_path):
    record = record_of([tree("lane", "tt", 3000.0, last=2400.0), tree("lane", "ss_hot", 3500.0, first=6.0, last=2700.0),
                        tree("lane", "ff_cold", 2500.0, last=2100.0),
                        tree("zq", "tt_sample_2", 6.0, first=1500.0, last=1530.0), tree("zq", "tt_sample_1", 4.0, first=1200.0,
                                                                                        last=1224.0),
                        tree("clkpath", "tt", 300.0, fault="copy_bank_off"), tree("net", "tt", 60.0, config="ref_net"),
                        tree("cells", "", 7.0)],
                       [{"config": "duplex", "fault": "", "part": "lane", "point": "tt", "cpu_s": 15.0, "command": "s"}])
    marks = read_marks(MARKS)
    lines = format_table(record, marks, read_runs(run_files(tmp_path / "runs"), marks))
    text = "\n".join(lines)
    lane = next(line for line in lines if line.startswith("duplex: lane"))
    assert lane.split()[2:] == ["3", "3000", "3500", "2500", "9000", "0.0", "45.0"]
    zq = next(line for line in lines if line.startswith("duplex: zq"))
    assert zq.split()[2:] == ["2", "10", "10", "20.0", "25.5"]
    assert next(line for line in lines if "fault copy_bank_off" in line).split()[-3] == "300"
    assert [line.split(":")[0] for line in lines[1:6]] == ["duplex", "duplex", "duplex", "duplex, fault copy_bank_off",
                                                          "ref_net"]
    cells = next(line for line in lines if line.startswith("duplex: cells"))
    assert cells.split()[2:] == ["7", "0.0", "1.0"]
    assert lines[0].split()[1:] == ["runs", "tt", "ss_hot", "ff_cold", "total", "from", "to"]
    assert "benches, summed" in text and " 9377 CPU-s" in text
    duplex = next(line for line in lines if line.startswith("signoff run duplex, whole"))
    assert duplex.split()[4:] == ["9000", "CPU-s", "50.0", "min,", "minute", "0.0", "to", "50.0"]
    ref_net = next(line for line in lines if line.startswith("signoff run ref_net, whole"))
    assert ref_net.split()[4:] == ["110", "CPU-s", "1.0", "min,", "minute", "0.0", "to", "1.0"]
    assert next(line for line in lines if line.startswith("signoff runs, whole")).split()[3:6] == ["9110", "CPU-s", "51.0"]
    # 9000 + 110 exact, less 9377 of benches and 15 of signoff
    assert next(line for line in lines if line.startswith("not seen")).split()[-2] == "-282"
    assert next(line for line in lines if line.startswith("CI total")).split()[2] == "157.3"
    assert "every 0.25 s" in text


@pytest.mark.parametrize("change", [
    {"complete": False}, {"error": "can't list /proc"}, {"trees": [{"config": "duplex"}]}, {"interval_s": None},
    {"trees": [tree("lane", "tt", -1.0)]}, {"trees": [tree("lane", "tt", 1.0, first=70.0, last=60.0)]},
    {"trees": [tree("lane", "tt", 1.0, first=-1.0)]}, {"trees": [tree("lane", "tt", 1.0, first=None)]},
])
def test_bad_records_fail(tmp_path, change):
    path = tmp_path / "cpu.json"
    record = record_of([tree("lane", "tt", 1.0)])
    record.update(change)
    path.write_text(json.dumps(record))
    with pytest.raises(CpuError):
        read_record(path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(CpuError):
        read_record(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"trees\": [")
    with pytest.raises(CpuError):
        read_record(tmp_path / "bad.json")


def test_runs_keep_their_own_figures_in_either_order(tmp_path):
    marks = read_marks(MARKS)
    files = run_files(tmp_path / "runs")
    forward = read_runs(files, marks)
    backward = read_runs(files[::-1], marks)
    assert forward == [("duplex", 240, 3240, pytest.approx(9000.0)), ("ref_net", 240, 300, pytest.approx(110.0))]
    assert backward == forward[::-1]
    record = record_of([tree("lane", "tt", 50.0), tree("net", "tt", 60.0, config="ref_net")])
    lines = format_table(record, marks, backward)
    assert [line.split(":")[0] for line in lines[1:3]] == ["ref_net", "duplex"]


@pytest.mark.parametrize("runs", [
    {"duplex": RUNS["duplex"].replace("mark end", "mark later")},
    {"duplex": ledger(("start", 240, 0.0, 0.0), ("end", 3240, 8700.0, 300.0), ("end", 3250, 8800.0, 300.0))},
    {"duplex": ledger(("start", 240, 0.0, 0.0), ("end", 3400, 8700.0, 300.0))},
    {"duplex": "mark start 240\n0m0.000s 0m0.000s\n0m0.000s 0m0.000s\n"},
    {"duplex": RUNS["duplex"].replace("145m0.000s", "145m0.000")},
])
def test_bad_run_ledgers_fail(tmp_path, runs):
    with pytest.raises(CpuError):
        read_runs(run_files(tmp_path / "runs", runs), read_marks(MARKS))


def test_a_missing_or_repeated_run_ledger_fails(tmp_path):
    with pytest.raises(CpuError):
        read_runs([tmp_path / "duplex"], read_marks(MARKS))
    first, second = run_files(tmp_path / "first")[0], run_files(tmp_path / "second")[0]
    with pytest.raises(CpuError):
        read_runs([first, second], read_marks(MARKS))


def test_table_command(tmp_path, capsys):
    (tmp_path / "cpu.json").write_text(json.dumps(record_of([tree("caps", "tt", 95.0)])))
    (tmp_path / "marks").write_text(MARKS)
    runs = [str(path) for path in run_files(tmp_path / "runs")]
    assert main(["table", str(tmp_path / "cpu.json"), str(tmp_path / "marks"), *runs]) == 0
    assert "duplex: caps" in capsys.readouterr().out
    assert main(["table", str(tmp_path / "none.json"), str(tmp_path / "marks"), *runs]) == 1
    assert main(["table", str(tmp_path / "cpu.json"), str(tmp_path / "marks"), str(tmp_path / "runs/slicer")]) == 1
    (tmp_path / "marks").write_text("mark start 0\n")
    assert main(["table", str(tmp_path / "cpu.json"), str(tmp_path / "marks"), *runs]) == 1
