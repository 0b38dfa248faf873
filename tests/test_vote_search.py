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
# delay_loop learns at code 0 which level means early, and its SAR ends on the
# highest code that still votes early, checked one code below.

@pytest.mark.parametrize("early", [0, 1])
def test_search_ends_below_the_boundary_in_either_polarity(tmp_path, early):
    found = search(table((early, 22), (1 - early, 42)), tmp_path)
    assert (found.code, found.passed, found.polarity) == (21, True, early)
    assert found.cycles < vote_search.CYCLE_LIMIT


def test_search_ends_on_the_wrap_when_code_0_is_already_late(tmp_path):
    found = search(table((1, 34), (0, 30)), tmp_path)
    assert (found.code, found.passed, found.polarity) == (33, True, 1)


@pytest.mark.parametrize("level", [0, 1])
def test_search_without_a_change_fails_with_no_edge_seen(tmp_path, level):
    found = search([level] * 64, tmp_path)
    assert (found.code, found.passed, found.reason) == (63, False, 0)


def test_boundaries_near_the_ends(tmp_path):
    assert search(table((0, 2), (1, 62)), tmp_path / "low").code == 1
    assert search(table((0, 63), (1, 1)), tmp_path / "high").code == 62
    low = search(table((1, 2), (0, 62)), tmp_path / "low_inverted")
    assert (low.code, low.passed, low.polarity) == (1, True, 1)

    # code 0 as the result can't be checked below, so the search fails
    end = search(table((0, 1), (1, 63)), tmp_path / "end")
    assert (end.code, end.passed, end.reason) == (0, False, 1)


def test_measured_tables_with_the_link_load(tmp_path):
    ss_hot = search(read_votes(VOTES / "ss_hot_link.txt"), tmp_path / "ss_hot")
    tt = search(read_votes(VOTES / "tt_link.txt"), tmp_path / "tt")
    assert (ss_hot.code, ss_hot.passed, ss_hot.polarity) == (20, True, 1)
    assert (tt.code, tt.passed, tt.polarity) == (51, True, 1)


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


GOOD = "code = 21\npass = 1\npolarity = 0\nreason = 0\ncycles = 145\n"


def test_parse_known_output():
    assert parse(GOOD) == vote_search.Search(21, True, 0, 0, 145)


@pytest.mark.parametrize("text", [
    GOOD.replace("code = 21", "code = x"),
    GOOD.replace("pass = 1", "pass = z"),
    GOOD.replace("polarity = 0\n", ""),
    GOOD + "WARNING: votes.txt: Not enough words in the file\n",
    GOOD + "code = 22\n",
    GOOD.replace("code = 21", "code = 64"),
    "error: votes.txt gives no level for code 63\n",
    "",
])
def test_parse_refuses_unknown_missing_and_unparsed_output(text):
    with pytest.raises(SearchError):
        parse(text)
