from pathlib import Path

import numpy as np
import pytest

from duplex import vote_search
from duplex.vote_search import SearchError, levels, parse, read_votes, run_testbench, search

VOTES = Path(__file__).parent / "cases" / "votes"


def table(*runs):
    """Levels from (level, count) runs, code 0 first."""
    return [level for level, count in runs for _ in range(count)]


# KNOWN ANSWERS
# A low edge_q is early at every code, so the SAR ends on the highest code below a
# low-to-high change (a far-eye centre), checked one code below. A high-to-low change is the
# far data's crossing and must never be taken.

def test_search_ends_below_the_change_when_code_0_reads_low(tmp_path):
    found = search(table((0, 22), (1, 42)), tmp_path)
    assert (found.code, found.passed) == (21, True)
    assert found.cycles < vote_search.CYCLE_LIMIT


def test_search_passes_the_far_crossing_when_code_0_reads_high(tmp_path):
    # high to code 9, low to 39, high again: the centre lies at 39/40, the crossing at 9/10
    found = search(table((1, 10), (0, 30), (1, 24)), tmp_path)
    assert (found.code, found.passed) == (39, True)


def test_search_with_only_the_far_crossing_fails(tmp_path):
    # code 0 high and one high-to-low change: no eye centre in the range
    found = search(table((1, 34), (0, 30)), tmp_path)
    assert (found.code, found.passed, found.reason) == (0, False, 0)


@pytest.mark.parametrize("level, code", [(0, 63), (1, 0)])
def test_search_without_a_change_fails_with_no_edge_seen(tmp_path, level, code):
    found = search([level] * 64, tmp_path)
    assert (found.code, found.passed, found.reason) == (code, False, 0)


def test_boundaries_near_the_ends(tmp_path):
    low = search(table((0, 2), (1, 62)), tmp_path / "low")
    high = search(table((0, 63), (1, 1)), tmp_path / "high")
    assert (low.code, low.passed) == (1, True)
    assert (high.code, high.passed) == (62, True)

    # code 0 alone reads high, so the change at 61/62 is the only centre
    far = search(table((1, 1), (0, 61), (1, 2)), tmp_path / "far")
    assert (far.code, far.passed) == (61, True)

    # code 0 as the result can't be checked below, so the search fails
    end = search(table((0, 1), (1, 63)), tmp_path / "end")
    assert (end.code, end.passed, end.reason) == (0, False, 1)


def test_measured_tables_with_the_link_load(tmp_path):
    # ss_hot reads high to code 20, low to 48 and high again. The change at 20/21 is the far
    # data's crossing and the one at 48/49 the far-eye centre a UI on, where the search ends.
    ss_hot = search(read_votes(VOTES / "ss_hot_link.txt"), tmp_path / "ss_hot")
    assert (ss_hot.code, ss_hot.passed) == (48, True)

    # tt reads high from code 0 with one change, the far data's crossing at 51/52, and never
    # reaches the next centre, so the search runs down to code 0 without seeing a low vote.
    tt = search(read_votes(VOTES / "tt_link.txt"), tmp_path / "tt")
    assert (tt.code, tt.passed, tt.reason) == (0, False, 0)


# TABLES

def test_levels_read_text_sequences_and_files():
    assert levels("01" * 32) == [0, 1] * 32
    assert levels(np.array([1] * 64)) == [1] * 64
    assert read_votes(VOTES / "one_a_line.txt") == table((0, 30), (1, 34))


@pytest.mark.parametrize("name", ["short.txt", "two.txt", "empty.txt", "absent.txt"])
def test_garbled_vote_files_raise(name):
    with pytest.raises(SearchError):
        read_votes(VOTES / name)


@pytest.mark.parametrize("votes", [[0] * 63, [0] * 65, [0] * 63 + [2], [0] * 63 + [True], [0.5] * 64, "0" * 63 + "x"])
def test_garbled_tables_raise_before_any_run(tmp_path, votes):
    with pytest.raises(SearchError):
        search(votes, tmp_path)
    assert not (tmp_path / "votes.txt").exists()


# RUNS THAT CAN'T GIVE AN ANSWER

@pytest.mark.parametrize("name", ["short.txt", "two.txt", "empty.txt"])
def test_testbench_itself_refuses_a_garbled_file(tmp_path, name):
    (tmp_path / "votes.txt").write_bytes((VOTES / name).read_bytes())
    with pytest.raises(SearchError):
        run_testbench(tmp_path)


def test_no_finish_within_the_limit_raises(tmp_path):
    with pytest.raises(SearchError, match="no finish within 60 cycles"):
        search(table((0, 22), (1, 42)), tmp_path, limit=60)


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(vote_search.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(SearchError, match="vvp"):
        search(table((0, 22), (1, 42)), tmp_path)


def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "delay_loop.sv"
    broken.write_text("module delay_loop (input logic clk;\nendmodule\n")
    monkeypatch.setattr(vote_search, "SOURCES", (broken, vote_search.SOURCES[1]))
    with pytest.raises(SearchError, match="iverilog exited"):
        search(table((0, 22), (1, 42)), tmp_path / "run")


GOOD = "code = 21\npass = 1\nreason = 0\ncycles = 129\n"


def test_parse_known_output():
    assert parse(GOOD) == vote_search.Search(21, True, 0, 129)


@pytest.mark.parametrize("text", [
    GOOD.replace("code = 21", "code = x"),
    GOOD.replace("pass = 1", "pass = z"),
    GOOD.replace("reason = 0\n", ""),
    GOOD + "polarity = 0\n",
    GOOD + "WARNING: votes.txt: Not enough words in the file\n",
    GOOD + "code = 22\n",
    GOOD.replace("code = 21", "code = 64"),
    "error: votes.txt gives no level for code 63\n",
    "",
])
def test_parse_refuses_unknown_missing_and_unparsed_output(text):
    with pytest.raises(SearchError):
        parse(text)
