import json
from types import SimpleNamespace

import numpy as np
import pytest

import tb.run
from duplex.model import Corner
from tb.corners import SYNTHETIC
from duplex import vote_search
from tb.link import (TRAINING_CYCLES, Conditions, Link, codes_of, delay_excess, pack, rotate, search_code, slot_bounds,
                     unpack)
from tb.test_link import traffic_errors


# BIT PACKING
def test_unpack_places_wire_and_bit():
    bits = unpack(0x8421, 4)
    assert bits.tolist() == [[1, 0, 0, 0], [0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]
    assert pack(bits) == 0x8421
    assert pack(unpack(0xDEADBEEF, 8)) == 0xDEADBEEF


def test_codes_of_reads_six_bit_fields_per_slicer():
    value = sum(code << (6 * index) for index, code in enumerate([1, 2, 3, 63, 0, 5, 6, 7]))
    assert codes_of(value, 2).tolist() == [[1, 2, 3, 63], [0, 5, 6, 7]]


# WORD ROTATION
def test_rotation_lags_by_whole_bits():
    previous = np.array([[0, 0, 0, 1]], np.uint8)
    current = np.array([[1, 0, 1, 1]], np.uint8)
    assert rotate(previous, current, 0).tolist() == [[1, 0, 1, 1]]
    assert rotate(previous, current, 1).tolist() == [[1, 1, 0, 1]]
    assert rotate(previous, current, 3).tolist() == [[0, 0, 1, 1]]


# SLOTS
def test_slots_add_up_to_the_training_time():
    assert slot_bounds("settle") == (0, 16)
    assert slot_bounds("zq") == (32, 176)
    assert slot_bounds("trims_b") == (496, 784)
    assert TRAINING_CYCLES == 1152
    with pytest.raises(KeyError):
        slot_bounds("lock")


# D_CLK BOUND
class LinearLine:
    ui = 800.0

    def __init__(self, start, step, drifted_start=None):
        self.start, self.step, self.drifted_start = start, step, drifted_start

    def d_clk_ps(self, code, drift=0.0):
        start = self.start if self.drifted_start is None else (1 - drift) * self.start + drift * self.drifted_start
        return start + self.step * code


def test_delay_bound_is_two_steps():
    line = LinearLine(200.0, 10.0)
    assert delay_excess(line, 20, 0.0)[0] == pytest.approx(-20.0)
    assert delay_excess(line, 22, 0.0)[0] == pytest.approx(0.0)
    assert delay_excess(line, 23, 0.0)[0] == pytest.approx(10.0)
    assert delay_excess(line, 17, 0.0)[0] == pytest.approx(10.0)


def test_delay_bound_follows_the_drift():
    line = LinearLine(200.0, 10.0, drifted_start=300.0)
    assert delay_excess(line, 20, 1.0)[0] == pytest.approx(80.0)
    assert delay_excess(line, 10, 1.0)[0] == pytest.approx(-20.0)


def test_delay_bound_at_the_end_codes():
    line = LinearLine(400.0, 10.0)
    assert delay_excess(line, 0, 0.0)[0] == pytest.approx(-20.0)


def test_delay_bound_takes_whole_uis_off():
    line = LinearLine(1000.0, 10.0)
    assert delay_excess(line, 20, 0.0)[0] == pytest.approx(-20.0)
    assert delay_excess(line, 23, 0.0)[0] == pytest.approx(10.0)
    assert delay_excess(line, 60, 0.0)[0] == pytest.approx(380.0)


# EDGE VOTES
# On the synthetic corner main + copy = 311 + 10.4 code, so a slicer deciding 5 ps after
# the edge clock reads the pad high from code 47 (799.8 ps) and low up to 46 (789.4 ps).
MEASURED = [0] * 47 + [1] * 17


def voted_corner(jitter=0.0):
    data = json.loads(SYNTHETIC.read_text())
    data["clock"].update(votes=MEASURED, search_code=46, jitter_rms_ps=jitter)
    return Corner(data)


def test_edge_votes_follow_the_measured_levels():
    link = Link(None, voted_corner(), 2, 5)
    end = link.ends["a"]
    assert [link.edge_vote(end, code) for code in range(64)] == MEASURED
    assert link.trained_delay(end) == 46


def test_edge_votes_on_the_drifted_tables():
    # drifted main + copy = 350.8 + 14.04 code passes the change at 794.6 ps from code 32
    link = Link(None, voted_corner(), 2, 5)
    link.drift = 1.0
    assert [link.edge_vote(link.ends["b"], code) for code in range(64)] == [0] * 32 + [1] * 32


def test_edge_votes_spread_by_the_jitter():
    # code 47 lies 5.2 ps past the change, against 6.0 ps of jitter: high 80.7 % of the time
    link = Link(None, voted_corner(jitter=4.24), 2, 5)
    end = link.ends["a"]
    highs = np.mean([link.edge_vote(end, 47) for _ in range(4000)])
    assert highs == pytest.approx(0.807, abs=0.02)
    assert sum(link.edge_vote(end, 44) for _ in range(1000)) == 0


# SLOWER CLOCK PATH
# main = copy = 205 + 12 code, so main + copy = 410 + 24 code passes one UI after code 16 and two
# after code 49. End B's 260 ps more put code 0 at 465 ps, late, with two UI passed after code 27
# and three after code 61, where D_clk reaches the centre a UI on (1200 ps).
def line_corner():
    data = json.loads(SYNTHETIC.read_text())
    line = [205.0 + 12.0 * code for code in range(64)]
    data["clock"].update(main_ps=line, copy_ps=line, drift_main_ps=None, drift_copy_ps=None, jitter_rms_ps=0.0)
    return Corner(data)


def test_a_slower_end_reads_the_pad_a_ui_on():
    link = Link(None, line_corner(), 2, 5, Conditions(), Conditions(clock_extra_ps=260.0))
    a, b = link.ends["a"], link.ends["b"]
    assert [link.edge_vote(a, code) for code in range(64)] == [0] * 17 + [1] * 33 + [0] * 14
    assert [link.edge_vote(b, code) for code in range(64)] == [1] * 28 + [0] * 34 + [1] * 2
    assert (link.trained_delay(a), link.trained_delay(b)) == (16, 61)
    assert (b.clock.d_clk_ps(0), b.clock.copy_ps(0), a.clock.d_clk_ps(0)) == (465.0, 465.0, 205.0)
    assert link.corner.d_clk_ps(0) == 205.0
    assert delay_excess(b.clock, 61, 0.0)[0] == pytest.approx(-21.0)


def runs(*pairs):
    return [level for level, count in pairs for _ in range(count)]


@pytest.mark.parametrize("votes", [
    runs((0, 22), (1, 42)),
    runs((1, 10), (0, 30), (1, 24)),
    runs((1, 28), (0, 34), (1, 2)),
    runs((1, 34), (0, 30)),
    runs((0, 63), (1, 1)),
])
def test_search_code_is_delay_loops_result(tmp_path, votes):
    assert search_code([bool(level) for level in votes]) == vote_search.search(votes, tmp_path).code


# TRAFFIC CHECK
def traffic(latency, bad=(), count=40):
    rng = np.random.default_rng(3)
    far = SimpleNamespace(sent=[rng.integers(0, 1 << 16, 2) for _ in range(count + 60)])
    received = []
    for index in range(count):
        words = [int(word) for word in far.sent[20 + index - latency]]
        if index in bad:
            words[1] ^= 0x0100
        received.append((20 + index, words))
    return SimpleNamespace(trace=SimpleNamespace(received=received)), far


def test_traffic_finds_the_latency_and_counts_bad_words():
    end, far = traffic(5)
    assert traffic_errors(end, far, 0) == (0, 40)
    end, far = traffic(5, bad=(12, 30))
    assert traffic_errors(end, far, 0) == (2, 40)


def test_traffic_with_no_fitting_latency_is_no_pass():
    end, far = traffic(5, bad=(0,))
    assert traffic_errors(end, far, 0)[0] is None
    end, far = traffic(5, count=10)
    assert traffic_errors(end, far, 0)[0] is None


# RUNNER
def test_runner_without_sources_cannot_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(tb.run, "ROOT", tmp_path)
    monkeypatch.setattr(tb.run, "BUILD", tmp_path / "build")
    assert tb.run.main(["corner_tt"]) == 2
    assert "can't run" in capsys.readouterr().err


def test_runner_with_a_build_error_cannot_run(monkeypatch, tmp_path, capsys):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "phy_ctrl.sv").write_text("module phy_ctrl (input logic a;\nendmodule\n")
    monkeypatch.setattr(tb.run, "ROOT", tmp_path)
    monkeypatch.setattr(tb.run, "BUILD", tmp_path / "build")
    assert tb.run.main(["corner_tt"]) == 2
    assert "build" in capsys.readouterr().err


def test_runner_builds_and_runs_in_its_folder(monkeypatch, tmp_path, capsys):
    calls = []

    def build_at(wires, directory, always):
        calls.append(("build", wires, directory))

    def run_case(name, wires, build_dir=None, directory=None):
        calls.append(("case", name, build_dir, directory))
        return name == "corner_tt", {"notes": [], "figures": {}, "misses": ["a miss"] * (name == "corner_tt")}

    monkeypatch.setattr(tb.run, "build_at", build_at)
    monkeypatch.setattr(tb.run, "run_case", run_case)
    folder = tmp_path / "run"
    assert tb.run.main(["rotation_1", "corner_tt", "--folder", str(folder), "--jobs", "1"]) == 0
    assert sorted(call for call in calls if call[0] == "build") == [("build", 2, folder / "wires2"),
                                                                     ("build", 8, folder / "wires8")]
    assert ("case", "rotation_1", folder / "wires2", folder / "cases/rotation_1") in calls
    assert ("case", "corner_tt", folder / "wires8", folder / "cases/corner_tt") in calls
    assert "failures = 1" in capsys.readouterr().out


def test_runner_rejects_an_unknown_case():
    with pytest.raises(SystemExit):
        tb.run.main(["corner_xx"])


def test_synthetic_corner_is_current(tmp_path):
    from tb.synthetic import corner
    with open(tb.run.ROOT / "tests" / "cases" / "corner_synthetic.json") as handle:
        assert json.load(handle) == json.loads(json.dumps(corner()))
