import json
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from duplex import blocks, cache, spice
from duplex.lane import Codes

ROOT = spice.ROOT
CASES = ROOT / "tests/cases"
FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.fixture
def project(tmp_path):
    """A copy of the source folders that the key covers."""
    copy = tmp_path / "project"
    for name in cache.SOURCES:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return copy


def key_of(root, corner="tt", header="* tt\n.temp 25\n", cells=".subckt ser4 a b\n.ends\n"):
    return cache.key(corner, header, cells, (("vdd", 1.2), ("temp", 25.0)), root=root)


def flip_byte(path, offset=0):
    data = bytearray(path.read_bytes())
    data[offset] ^= 0x01
    path.write_bytes(bytes(data))


# KEY

def test_key_is_sha256_and_repeats(project):
    first = key_of(project)
    assert len(first) == 64 and int(first, 16) >= 0
    assert key_of(project) == first


def test_key_ignores_python_byte_code(project):
    before = key_of(project)
    (project / "duplex/__pycache__").mkdir()
    (project / "duplex/__pycache__/blocks.cpython-311.pyc").write_bytes(b"\0\1\2")
    assert key_of(project) == before


@pytest.mark.parametrize("path", ["benches/zq_table.sp", "benches/pulse.sp", "tb/train.py", "rtl/trim_sar.sv",
                                  "spice/clk_path.spice", "duplex/blocks.py", "duplex/data/clock_drift.json"])
def test_key_follows_one_byte_of_a_source(project, path):
    before = key_of(project)
    flip_byte(project / path, 40)
    assert key_of(project) != before


def test_key_follows_a_new_file(project):
    before = key_of(project)
    (project / "benches/extra.inc").write_text("* one more include\n")
    assert key_of(project) != before


NETLIST = """* The cells of bench blocks
.subckt sst_slice pad en vdd vss
* pull-up leg
xr1 pad mid vdd rppd w=0.5e-6 l=2.2e-6
xm1 mid en vdd vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=2
.ends
"""


def test_key_follows_one_byte_of_the_netlist_and_header(project):
    before = key_of(project, cells=NETLIST)
    assert key_of(project, cells=NETLIST.replace("w=4e-6", "w=5e-6")) != before
    assert key_of(project, cells=NETLIST.replace("rppd", "rppe")) != before
    assert key_of(project, cells=NETLIST, header="* tt\n.temp 26\n") != before


def test_key_leaves_out_comment_lines(project):
    before = key_of(project, cells=NETLIST)
    assert key_of(project, cells=NETLIST.replace("bench blocks", "bench lane")) == before
    assert key_of(project, cells=NETLIST.replace("* pull-up leg\n", "")) == before
    assert key_of(project, cells=NETLIST, header="* tt sample\n.temp 25\n") == before


def test_key_follows_the_corner_and_conditions(project):
    keys = {key_of(project, corner=corner) for corner in spice.CORNERS}
    assert len(keys) == len(spice.CORNERS)
    hot = cache.key("tt", "h", "c", (("vdd", 1.2), ("temp", 105.0)), root=project)
    assert hot != cache.key("tt", "h", "c", (("vdd", 1.2), ("temp", 25.0)), root=project)


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_a_planted_fault_changes_the_key(project, patch):
    before = key_of(project)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(patch)], cwd=project, check=True)
    assert key_of(project) != before


def test_key_fails_without_a_source_folder(project):
    shutil.rmtree(project / "tb")
    with pytest.raises(cache.CacheError, match="tb"):
        key_of(project)


# ONE RUN FOR EACH KEY

KEY = "ab" * 32


def numbers(value):
    return {"value": value}


def counted(calls, value=7, fail=False, started=None, hold=0.0):
    def work():
        calls.append(value)
        if started is not None:
            started.set()
        time.sleep(hold)
        if fail:
            raise RuntimeError("the work failed")
        return value
    return work


def decode_value(payload):
    if not isinstance(payload["value"], int):
        raise cache.CacheError("no whole number")
    return payload["value"]


def test_second_caller_reuses_the_entry(tmp_path):
    calls = []
    value, outcome = cache.once(KEY, counted(calls), numbers, decode_value, tmp_path)
    assert (value, outcome.ran) == (7, True)
    value, outcome = cache.once(KEY, counted(calls, 9), numbers, decode_value, tmp_path)
    assert (value, outcome.ran, calls) == (7, False, [7])


def run_beside(first_work, second_work, folder):
    """The first caller in a thread, the second once the first is inside its work."""
    results = {}

    def call(name, work):
        try:
            results[name] = cache.once(KEY, work, numbers, decode_value, folder)
        except RuntimeError as error:
            results[name] = error

    first = threading.Thread(target=call, args=("first", first_work))
    first.start()
    return first, results, call


def test_two_threads_run_the_work_once(tmp_path):
    calls, started = [], threading.Event()
    first, results, call = run_beside(counted(calls, 5, started=started, hold=0.5), None, tmp_path)
    assert started.wait(10)
    call("second", counted(calls, 6))
    first.join(10)
    assert calls == [5]
    assert results["first"][0] == 5 and results["first"][1].ran
    value, outcome = results["second"]
    assert value == 5 and not outcome.ran
    assert outcome.waited_s > 0.2


def test_a_failed_first_run_leaves_the_work_to_the_second(tmp_path):
    calls, started = [], threading.Event()
    first, results, call = run_beside(counted(calls, 5, fail=True, started=started, hold=0.3), None, tmp_path)
    assert started.wait(10)
    call("second", counted(calls, 6))
    first.join(10)
    assert isinstance(results["first"], RuntimeError)
    value, outcome = results["second"]
    assert (value, outcome.ran, calls) == (6, True, [5, 6])


def test_a_failed_run_leaves_no_entry(tmp_path):
    with pytest.raises(RuntimeError):
        cache.once(KEY, counted([], fail=True), numbers, decode_value, tmp_path)
    assert not cache.entry_path(tmp_path, KEY).exists()
    assert not list(tmp_path.glob("*.part"))


def stored_entry(folder):
    cache.once(KEY, counted([], 7), numbers, decode_value, folder)
    return cache.entry_path(folder, KEY)


@pytest.mark.parametrize("garble", ["truncate", "flip", "empty", "other_key", "no_checksum", "bad_payload"])
def test_a_garbled_entry_is_not_used(tmp_path, garble):
    path = stored_entry(tmp_path)
    entry = json.loads(path.read_text())
    if garble == "truncate":
        path.write_text(path.read_text()[:-20])
    elif garble == "flip":
        path.write_text(path.read_text().replace('"value": 7', '"value": 8'))
    elif garble == "empty":
        path.write_text("")
    elif garble == "other_key":
        path.write_text(json.dumps(dict(entry, key="cd" * 32)))
    elif garble == "no_checksum":
        path.write_text(json.dumps({"key": KEY, "payload": entry["payload"]}))
    else:
        payload = {"value": "seven"}
        path.write_text(json.dumps({"key": KEY, "sha256": cache.checksum(payload), "payload": payload}))
    calls = []
    value, outcome = cache.once(KEY, counted(calls, 3), numbers, decode_value, tmp_path)
    assert (value, outcome.ran, calls) == (3, True, [3])
    assert outcome.reason
    assert cache.once(KEY, counted(calls, 4), numbers, decode_value, tmp_path)[0] == 3


def test_a_garbled_entry_and_a_failed_run_fail(tmp_path):
    path = stored_entry(tmp_path)
    path.write_text("{")
    with pytest.raises(RuntimeError, match="failed"):
        cache.once(KEY, counted([], fail=True), numbers, decode_value, tmp_path)
    assert not path.exists()


# THE BLOCKS RUN IN THE CACHE

def synthetic_run():
    data = json.loads((CASES / "model_synthetic_tt.json").read_text())
    data.update(codes_used={"zqp": 11, "zqn": 11, "zqt": 10}, missing={}, assumed={})
    thresholds = {pair: {"measured": np.array([-0.02, -0.007, 0.006, 0.019]) + shift,
                         "spread": np.float64(0.0005), "table": np.linspace(-0.02, 0.019, 64) + shift,
                         "residue": np.float64(1e-4)} for pair, shift in (("n", 0.0), ("p", 0.001))}
    return {"data": data, "thresholds": thresholds,
            "model": {"margin_left": np.float64(0.38), "margin_right": 0.379, "pda_eye_mv": 371.0,
                      "delay_code": 20, "d_clk_ps": 400.0},
            "codes": Codes(11, 11, 10, 20, [33, 33, 33, 34], [31, 31, 32, 30]), "train_us": 14.77}


def round_trip(found):
    return json.loads(json.dumps(blocks.encode_run(found)))


def test_decode_gives_back_the_run():
    found = synthetic_run()
    back = blocks.decode_run(round_trip(found))
    assert back["codes"] == found["codes"]
    assert back["train_us"] == found["train_us"]
    assert back["model"] == found["model"]
    assert back["data"] == found["data"]
    for pair in ("n", "p"):
        for name in ("measured", "table"):
            assert np.array_equal(back["thresholds"][pair][name], found["thresholds"][pair][name])
        assert back["thresholds"][pair]["spread"] == found["thresholds"][pair]["spread"]


@pytest.mark.parametrize("spoil", ["no_codes", "short_trims", "code_range", "text_train", "nan_train",
                                   "short_table", "no_model_figure", "no_section", "not_a_dict"])
def test_decode_refuses_an_incomplete_run(spoil):
    payload = round_trip(synthetic_run())
    if spoil == "no_codes":
        del payload["codes"]
    elif spoil == "short_trims":
        payload["codes"]["trim_p"] = payload["codes"]["trim_p"][:3]
    elif spoil == "code_range":
        payload["codes"]["delay"] = 64
    elif spoil == "text_train":
        payload["train_us"] = "14.77"
    elif spoil == "nan_train":
        payload["train_us"] = float("nan")
    elif spoil == "short_table":
        payload["thresholds"]["p"]["table"].pop()
    elif spoil == "no_model_figure":
        del payload["model"]["pda_eye_mv"]
    elif spoil == "no_section":
        del payload["data"]["slicers"]
    else:
        payload = [payload]
    with pytest.raises((cache.CacheError, KeyError, TypeError)):
        blocks.decode_run(payload)


def test_blocks_run_once_for_two_benches(tmp_path, monkeypatch, capsys):
    calls = []

    def fresh_run(setup, path):
        calls.append(setup.folder)
        found = synthetic_run()
        found["params"] = blocks.write_parameters(found["data"], path)
        return found

    monkeypatch.setattr(blocks, "fresh_run", fresh_run)
    setups = [blocks.Setup(tmp_path / name, spice.corner_header("tt"), ".subckt ser4 a b\n.ends\n", 1.2, "tt", False)
              for name in ("blocks", "lane")]
    first = blocks.run(setups[0], cache_folder=tmp_path / "cache")
    second = blocks.run(setups[1], cache_folder=tmp_path / "cache")
    assert calls == [tmp_path / "blocks"]
    assert second["codes"] == first["codes"]
    assert second["params"] == tmp_path / "lane/tt.json"
    assert second["params"].read_text() == first["params"].read_text()
    key = blocks.run_key(setups[0])[:12]
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("blocks: ran the characterisation") and key in lines[0]
    assert lines[1].startswith("blocks: reused cache entry " + key)
