from pathlib import Path

import numpy as np
import pytest

from duplex import clocks
from duplex.clocks import (CODES, QUARTER, UI, ClockError, code_steps, copy_match, nearest_code,
                           path_figures, period_error, sweep, transitions, vote_boundary, vote_mismatches,
                           within_ui)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
VDD = 1.2
EDGE = 20 * PS
HOLD = 12 * NS
WINDOW = 9.6 * NS


# NEAREST CODE

def test_nearest_code_with_misses_on_both_sides():
    delays = np.array([370, 391, 404, 412]) * PS
    assert nearest_code(delays) == 2
    assert nearest_code(delays[::-1]) == 1


def test_nearest_code_miss_below_wins():
    delays = np.array([380, 397, 405, 420]) * PS
    assert nearest_code(delays) == 1
    assert nearest_code(delays[::-1]) == 2


def test_nearest_code_tie_takes_the_lower_code():
    assert nearest_code(np.array([300, 395, 405, 500]) * PS) == 1
    assert nearest_code(np.array([420, 800, 1180]) * PS) == 0
    assert nearest_code(np.array([1180, 800, 420]) * PS) == 0


def test_nearest_code_takes_the_centre_a_ui_on():
    # 1195 ps is 5 ps from 3 UI/2, 412 ps is 12 ps from UI/2
    delays = np.array([412, 800, 1195, 1230]) * PS
    assert nearest_code(delays) == 2
    assert nearest_code(delays[::-1]) == 1
    delays = np.array([405, 800, 1190, 1230]) * PS
    assert nearest_code(delays) == 0
    assert nearest_code(delays[::-1]) == 3


def test_nearest_code_without_a_centre_in_range():
    delays = np.array([500, 600, 700]) * PS
    assert nearest_code(delays) == 0
    assert nearest_code(delays[::-1]) == 2
    delays = np.array([820, 900, 1000]) * PS
    assert nearest_code(delays) == 2
    assert nearest_code(delays[::-1]) == 0


def test_nearest_code_counts_centres_from_ui_2():
    # -350 ps would lie 50 ps from a centre a UI before UI/2
    assert nearest_code(np.array([-350, 460]) * PS) == 1


@pytest.mark.parametrize("delays", [[], [[1e-10, 2e-10]], [1e-10, np.nan]])
def test_nearest_code_bad_table(delays):
    with pytest.raises(ClockError):
        nearest_code(delays)


def test_within_ui():
    assert within_ui(1257.44 * PS) == pytest.approx(457.44 * PS, abs=1e-18)
    assert within_ui(400 * PS) == pytest.approx(400 * PS, abs=1e-18)
    assert within_ui(2 * UI + 5 * PS) == pytest.approx(5 * PS, abs=1e-18)


# COPY MATCH AND VOTES

def test_copy_match_takes_the_largest_difference_of_either_sign():
    main = np.array([200, 300, 400, 500]) * PS
    copy = np.array([205, 282, 407, 500]) * PS
    assert copy_match(main, copy) == pytest.approx(18 * PS)
    assert copy_match(copy, main) == pytest.approx(18 * PS)
    assert copy_match(main[::-1], copy[::-1]) == pytest.approx(18 * PS)


def test_copy_match_needs_equal_tables():
    with pytest.raises(ClockError):
        copy_match(np.ones(4) * PS, np.ones(3) * PS)


def test_vote_boundary_low_is_early_whatever_code_0_reads():
    # tt: low from code 0, high past one UI of main + copy, low again past two
    count, boundary = vote_boundary([0, 0, 1, 1, 1, 0, 0], np.array([300, 380, 420, 500, 780, 820, 860]) * PS)
    assert (count, boundary) == (1, pytest.approx(400 * PS))

    # ss_hot: high from code 0, low past two UI, high again past three
    count, boundary = vote_boundary([1, 1, 0, 0, 1, 1], np.array([700, 780, 820, 1180, 1220, 1260]) * PS)
    assert (count, boundary) == (1, pytest.approx(400 * PS))

    # the tt levels inverted change low to high only near the data crossing, 800 ps
    count, boundary = vote_boundary([1, 1, 0, 0, 0, 1, 1], np.array([300, 380, 420, 500, 790, 830, 860]) * PS)
    assert (count, boundary) == (1, pytest.approx(10 * PS))


def test_vote_boundary_counts_low_to_high_changes_only():
    delays = np.arange(6) * 100 * PS
    assert vote_boundary([0, 0, 1, 0, 1, 1], delays) == (2, pytest.approx(150 * PS))
    assert vote_boundary([1, 0, 1, 0, 1, 0], delays) == (2, pytest.approx(150 * PS))
    assert vote_boundary([0, 0, 1, 1, 0, 0], delays) == (1, pytest.approx(150 * PS))
    assert vote_boundary([1, 1, 1, 1, 1, 1], delays) == (0, None)
    assert vote_boundary([1, 1, 0, 0, 0, 0], delays) == (0, None)


def test_vote_mismatches_follow_the_pad_over_several_ui():
    main = np.array([300, 380, 420, 500, 770, 820, 900, 1180, 1230]) * PS
    copy = main + 5 * PS
    # sums 605, 765, 845, 1005, 1545, 1645, 1805, 2365, 2465: low, low, high (one UI) to low (two) to high (three)
    votes = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1])
    assert vote_mismatches(votes, main, copy) == 0
    assert vote_mismatches(1 - votes, main, copy) == 9
    assert vote_mismatches([0, 0, 1, 1, 1, 0, 0, 1, 1], main, copy) == 1
    assert vote_mismatches(votes, main[::-1], copy[::-1]) == 6
    assert vote_mismatches(votes[::-1], main[::-1], copy[::-1]) == 0


def test_vote_mismatches_skip_codes_near_every_whole_ui():
    main = np.array([300, 398, 405, 795, 1205]) * PS
    copy = main
    # sums 600, 796, 810, 1590, 2410: all but the first within 20 ps of 1, 2 or 3 UI
    assert vote_mismatches([1, 0, 0, 0, 0], main, copy) == 1
    assert vote_mismatches([0, 1, 0, 0, 0], main, copy) == 0
    # 5 ps leaves only 796 ps out, and 810, 1590 and 2410 ps read high
    assert vote_mismatches([0, 0, 0, 0, 0], main, copy, guard=5 * PS) == 3
    assert vote_mismatches([0, 0, 1, 1, 1], main, copy, guard=5 * PS) == 0


@pytest.mark.parametrize("votes", [[0, 2, 1], [], [0.5, 1, 1]])
def test_vote_boundary_bad_votes(votes):
    with pytest.raises(ClockError):
        vote_boundary(votes, np.arange(len(votes)) * PS)


@pytest.mark.parametrize("votes, main, copy", [
    ([0, 1, 1], [300, 400], [300, 400, 500]),
    ([0, 1], [300, np.nan], [300, 400]),
    ([0, 1], [300, 400], [300, 400, 500]),
    ([0, 3], [300, 400], [300, 400]),
])
def test_vote_mismatches_bad_tables(votes, main, copy):
    with pytest.raises(ClockError):
        vote_mismatches(votes, np.array(main) * PS, np.array(copy) * PS)


# SHAPED TABLES
# tt: main 326 to 852 ps, copy 6 ps longer. ss_hot: main 473 to 1277 ps, copy 4 ps shorter.

def linear(first, last):
    return (first + (last - first) * np.arange(CODES) / (CODES - 1)) * PS


def runs(*pairs):
    return [level for level, count in pairs for _ in range(count)]


def test_tt_shaped_tables():
    main = linear(326, 852)
    # main + copy passes one UI between codes 8 and 9, and two UI between 56 and 57
    votes = runs((0, 9), (1, 48), (0, 7))
    found = path_figures(main, main + 6 * PS, votes)
    assert found["vote_boundaries"] == 1
    assert found["vote_boundary_ps"] == pytest.approx(326 + 526 * 8.5 / 63, abs=1e-6)
    assert found["vote_mismatches"] == 0
    assert nearest_code(main) == 9
    # codes 8, 9, 56 and 57 lie within 20 ps of one or two UI
    assert path_figures(main, main + 6 * PS, [1 - vote for vote in votes])["vote_mismatches"] == 60


def test_ss_hot_shaped_tables():
    main = linear(473, 1277)
    # main + copy passes two UI between codes 25 and 26, and three UI between 57 and 58
    votes = runs((1, 26), (0, 32), (1, 6))
    found = path_figures(main, main - 4 * PS, votes)
    assert found["vote_boundaries"] == 1
    assert found["vote_boundary_ps"] == pytest.approx(473 + 804 * 57.5 / 63 - 800, abs=1e-6)
    assert found["vote_mismatches"] == 0
    assert nearest_code(main) == 57
    assert within_ui(main[57]) / PS == pytest.approx(473 + 804 * 57 / 63 - 800)


def measured(name):
    table = np.loadtxt(CASES / name)
    assert table.shape == (CODES, 4) and np.all(table[:, 0] == np.arange(CODES))
    return table[:, 1] * PS, table[:, 2] * PS, table[:, 3].astype(int)


def test_measured_tables_at_ss_cold():
    main, copy, votes = measured("clock_sweep_ss_1v14_m40.txt")
    found = path_figures(main, copy, votes)
    # high to code 26, low to 59, high from 60
    assert found["vote_boundaries"] == 1
    assert found["vote_boundary_ps"] == pytest.approx((1246.76 + 1268.12) / 2 - 800, abs=1e-6)
    # codes 58 and 59 reach 2422.6 and 2446.0 ps yet vote low
    assert found["vote_mismatches"] == 2
    assert nearest_code(main) == 55


def test_measured_tables_at_ss_hot():
    main, copy, votes = measured("clock_sweep_ss_1v14_105.txt")
    found = path_figures(main, copy, votes)
    # code 24 votes high between two low codes, 44 ps before two UI, so its change comes first
    assert found["vote_boundaries"] == 2
    assert found["vote_boundary_ps"] == pytest.approx((765.543 + 780.955) / 2, abs=1e-6)
    # code 23 reaches 1526.4 ps yet votes low
    assert found["vote_mismatches"] == 1
    assert nearest_code(main) == 56


# PERIODS

def test_period_error_finds_the_worst_interval_in_both_orders():
    intervals = np.array([3.2, 3.2, 3.23, 3.18, 3.2]) * NS
    edges = np.concatenate([[0.0], np.cumsum(intervals)])
    assert period_error(edges, QUARTER) == pytest.approx(30 * PS)
    reverse = np.concatenate([[0.0], np.cumsum(intervals[::-1])])
    assert period_error(reverse, QUARTER) == pytest.approx(30 * PS)


def test_period_error_needs_increasing_edges():
    with pytest.raises(ClockError):
        period_error([0.0, 3.2 * NS, 3.1 * NS], QUARTER)


# GATE TRANSITIONS

def rc_gate(tau, time):
    """Gate driven high at 10 ns and low at 30 ns through an RC."""
    high = np.where(time > 10 * NS, 1 - np.exp(-(time - 10 * NS) / tau), 0.0)
    level = np.where(time > 30 * NS, high[np.searchsorted(time, 30 * NS)] * np.exp(-(time - 30 * NS) / tau), high)
    return VDD * level


def test_transitions_of_an_rc_gate():
    time = np.arange(0.0, 50 * NS, 2 * PS)
    slews = transitions(time, rc_gate(0.8 * NS, time), 0.1 * VDD, 0.9 * VDD)
    assert slews == pytest.approx([0.8 * NS * np.log(9)] * 2, rel=1e-3)


def test_code_steps_report_the_fastest_gate():
    time, vectors = stepped_clocks()
    for gates in (("v(g1)", "v(g2)"), ("v(g2)", "v(g1)")):
        vectors["v(g1)"] = rc_gate(0.8 * NS, time)
        vectors["v(g2)"] = rc_gate(0.4 * NS, time)
        found = code_steps(time, vectors, 12 * NS, STEPS, gates=gates)
        assert found["switch_slew_ps"] == pytest.approx(400 * np.log(9), rel=1e-3)


def test_transitions_need_a_whole_edge():
    time = np.arange(0.0, 20 * NS, 2 * PS)
    with pytest.raises(ClockError):
        transitions(time, np.full_like(time, 0.5 * VDD), 0.1 * VDD, 0.9 * VDD)


# SYNTHETIC CLOCK PATH
# Pad crossings every UI, falling at p(4m); ck_k rises D(code) after p(4m + k), the
# edge clock C(code) after ck0, and edge_q takes the pad level at the edge clock.

def main_delay(code, slope=8):
    return (205 + slope * code) * PS


def copy_delay(code, slope=8):
    return main_delay(code, slope) + (-7 * PS if code == 40 else 4 * PS)


def wave(rises, falls, high=VDD):
    """Breakpoints of a square wave with symmetric edges centred on the given times."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    state = 1 - events[0][1]
    points = [(0.0, high * state)]
    for t, up in events:
        if up != state:
            points += [(t - EDGE / 2, high * state), (t + EDGE / 2, high * up)]
            state = up
    return points


def sample(points, time):
    t, y = zip(*points)
    return np.interp(time, t, y)


def code_at(t, first=0, count=CODES):
    """The code at t: the one before first through the hold (code 0 from code 0 on)."""
    return max(first + int(np.clip((t - HOLD) // WINDOW, -1, count - 1)), 0)


def synthetic_path(ck2_skew=6 * PS, duty=8 * PS, ref_bump=3e-3, first=0, count=CODES, slope=8):
    stop = HOLD + count * WINDOW + 2 * NS
    pad_times = np.arange(0.4 * NS, stop, UI)
    pad_rises = pad_times[1::2]
    pad_falls = pad_times[0::2]
    ck = {k: ([], []) for k in range(4)}
    edge_rises, edge_falls, votes = [], [], []
    for n in range(0, pad_times.size - 4, 4):
        code = code_at(pad_times[n], first, count)
        for k in range(4):
            rise = pad_times[n + k] + main_delay(code, slope) + (ck2_skew if k == 2 else 0.0)
            ck[k][0].append(rise)
            ck[k][1].append(rise + 2 * UI)
        clock = ck[0][0][-1] + copy_delay(code, slope)
        edge_rises.append(clock)
        edge_falls.append(clock + 2 * UI)
        index = np.searchsorted(pad_times, clock) - 1
        votes.append((clock, int(index % 2 == 1)))

    grid = np.arange(0.0, stop, 5 * PS)
    time = np.unique(np.concatenate([grid] + [np.array(t) + d for t in
                                              (pad_times, *[ck[k][0] for k in range(4)], edge_rises)
                                              for d in (-EDGE / 2, EDGE / 2)]))
    time = time[(time >= 0) & (time < stop)]
    vectors = {"v(pad)": sample(wave(pad_rises, pad_falls), time)}
    for k in range(4):
        vectors[f"v(ck{k})"] = sample(wave(*ck[k]), time)
    vectors["v(wck)"] = sample(wave(ck[0][0][::4], ck[2][0][::4]), time)
    divider_rises = pad_falls + 150 * PS
    vectors["v(xpath.ck)"] = sample(wave(divider_rises, divider_rises + UI + duty), time)
    vectors["v(xpath.ck_edge)"] = sample(wave(edge_rises, edge_falls), time)
    vote_rises = [t + 300 * PS for t, v in votes if v]
    vote_falls = [t + 300 * PS for t, v in votes if not v]
    vectors["v(edge_q)"] = sample(wave(vote_rises, vote_falls), time)
    ref = np.full_like(time, VDD / 2)
    ref[(time > 5 * NS) & (time < 6 * NS)] += 0.05
    ref[(time > 300 * NS) & (time < 301 * NS)] -= ref_bump
    vectors["v(xpath.edge_ref)"] = ref
    vectors["v(vdd)"] = np.full_like(time, VDD)
    return time, vectors


@pytest.fixture(scope="module")
def path():
    return synthetic_path()


@pytest.fixture(scope="module")
def figures(path):
    return sweep(*path, HOLD, WINDOW)


def test_sweep_tables(figures):
    for code in (0, 17, 40, 63):
        assert figures[f"main_c{code:02d}_ps"] == pytest.approx(main_delay(code) / PS, abs=0.05)
        assert figures[f"copy_c{code:02d}_ps"] == pytest.approx(copy_delay(code) / PS, abs=0.05)
    assert figures["range_ps"] == pytest.approx(63 * 8, abs=0.1)
    assert figures["step_max_ps"] == pytest.approx(8, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(8, abs=0.1)


def test_sweep_code_nearest_half_ui(figures):
    # 397 ps at code 24, 405 ps at code 25
    assert figures["code_for_400"] == 24
    assert figures["dclk_ps"] == pytest.approx(397 + 1.5, abs=0.1)


def test_sweep_phase_duty_and_fixed_delay(figures):
    assert figures["phase_err_ps"] == pytest.approx(6, abs=0.1)
    assert figures["dcd_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["fixed_delay_ps"] == pytest.approx(205 + 1.5, abs=0.1)


def test_sweep_copy_match_and_votes(figures):
    assert figures["copy_match_ps"] == pytest.approx(7, abs=0.05)
    # early while D + C < UI: code 24 is 397 + 401, code 25 is 405 + 409
    assert figures["vote_c24"] == 0
    assert figures["vote_c25"] == 1
    assert figures["vote_boundaries"] == 1
    assert figures["vote_mismatches"] == 0
    assert figures["vote_boundary_ps"] == pytest.approx(401, abs=0.1)
    assert figures["vote_early_ok"] == 1


def test_sweep_reference_error_after_the_hold(figures):
    assert figures["edge_ref_error_mv"] == pytest.approx(3, abs=0.01)


def test_sweep_vote_against_the_pad_fails_the_early_check(path):
    time, vectors = path
    flipped = dict(vectors)
    flipped["v(edge_q)"] = VDD - vectors["v(edge_q)"]
    found = sweep(time, flipped, HOLD, WINDOW)
    assert found["vote_early_ok"] == 0
    assert found["vote_boundaries"] == 0 and "vote_boundary_ps" not in found
    # every code but 23 to 25, whose main + copy lies within 20 ps of one UI
    assert found["vote_mismatches"] == 61


def test_sweep_unresolved_vote_fails(path):
    time, vectors = path
    stuck = dict(vectors)
    stuck["v(edge_q)"] = np.full_like(time, VDD / 2)
    with pytest.raises(ClockError, match="unresolved"):
        sweep(time, stuck, HOLD, WINDOW)


def test_sweep_missing_vector_fails(path):
    time, vectors = path
    partial = {name: value for name, value in vectors.items() if name != "v(xpath.ck_edge)"}
    with pytest.raises(ClockError, match="missing"):
        sweep(time, partial, HOLD, WINDOW)


def test_sweep_short_run_fails(path):
    time, vectors = path
    keep = time < HOLD + 40 * WINDOW
    with pytest.raises(ClockError, match="ends"):
        sweep(time[keep], {name: value[keep] for name, value in vectors.items()}, HOLD, WINDOW)


def test_sweep_stopped_clock_fails(path):
    time, vectors = path
    stopped = dict(vectors)
    stopped["v(ck0)"] = np.where(time > HOLD + 30 * WINDOW, 0.0, vectors["v(ck0)"])
    with pytest.raises(ClockError):
        sweep(time, stopped, HOLD, WINDOW)


# PARTS OF THE SWEEP

def test_sweep_from_code_32_gives_the_upper_tables():
    # 845 ps at code 32, past one UI, so the first delay rests on the launching polarity.
    # 3 UI/2 falls 5 ps under code 50, and 405 ps at code 10 is as near UI/2.
    whole = sweep(*synthetic_path(slope=20), HOLD, WINDOW)
    upper = sweep(*synthetic_path(first=32, count=32, slope=20), HOLD, WINDOW, 32, 32)
    assert upper["main_c32_ps"] == pytest.approx(845, abs=0.05)
    for code in (32, 40, 63):
        for path in ("main", "copy"):
            assert upper[f"{path}_c{code:02d}_ps"] == pytest.approx(whole[f"{path}_c{code:02d}_ps"], abs=0.05)
        assert upper[f"vote_c{code:02d}"] == whole[f"vote_c{code:02d}"]
    assert "main_c31_ps" not in upper
    assert upper["code_for_400"] == 50 and whole["code_for_400"] == 10
    assert upper["dclk_ps"] == pytest.approx(405 + 1.5, abs=0.1)
    assert whole["dclk_ps"] == pytest.approx(405 + 1.5, abs=0.1)


def test_sweep_lower_half_has_the_tables_and_code_0_but_no_whole_path_rows():
    lower = sweep(*synthetic_path(count=32), HOLD, WINDOW, 0, 32)
    assert lower["main_c17_ps"] == pytest.approx(main_delay(17) / PS, abs=0.05)
    assert lower["code_for_400"] == 24
    assert lower["phase_err_ps"] == pytest.approx(6, abs=0.1)
    assert lower["fixed_delay_ps"] == pytest.approx(205 + 1.5, abs=0.1)
    assert lower["vote_early_ok"] == 1
    assert lower["copy_window_ps"] == pytest.approx(4, abs=0.05)
    assert "main_c32_ps" not in lower
    for name in ("range_ps", "copy_match_ps", "vote_mismatches", "vote_boundary_ps"):
        assert name not in lower


def test_sweep_window_of_codes_gives_its_own_copy_difference():
    # code 40's copy runs 7 ps short, the others 4 ps long
    window = sweep(*synthetic_path(first=36, count=8), HOLD, WINDOW, 36, 8)
    assert window["copy_window_ps"] == pytest.approx(7, abs=0.05)
    assert window["main_c36_ps"] == pytest.approx(main_delay(36) / PS, abs=0.05)
    assert "fixed_delay_ps" not in window and "copy_match_ps" not in window
    below = sweep(*synthetic_path(first=8, count=8), HOLD, WINDOW, 8, 8)
    assert below["copy_window_ps"] == pytest.approx(4, abs=0.05)


def test_path_figures_from_the_tables_equal_the_whole_sweep(figures):
    main = [figures[f"main_c{code:02d}_ps"] * PS for code in range(CODES)]
    copy = [figures[f"copy_c{code:02d}_ps"] * PS for code in range(CODES)]
    votes = [figures[f"vote_c{code:02d}"] for code in range(CODES)]
    found = path_figures(main, copy, votes)
    for name in ("range_ps", "step_max_ps", "step_min_ps", "copy_match_ps", "vote_boundaries",
                 "vote_mismatches", "vote_boundary_ps"):
        assert found[name] == pytest.approx(figures[name], abs=1e-6)


def test_path_figures_need_every_code():
    main = [main_delay(code) for code in range(CODES)]
    copy = [copy_delay(code) for code in range(CODES)]
    votes = [int(code > 24) for code in range(CODES)]
    assert path_figures(main, copy, votes)["copy_match_ps"] == pytest.approx(7, abs=1e-6)
    assert path_figures(main, copy, votes)["vote_boundary_ps"] == pytest.approx(401, abs=1e-6)
    with pytest.raises(ClockError):
        path_figures(main[:32], copy[:32], votes[:32])
    with pytest.raises(ClockError):
        path_figures(main, copy, votes[:63])


def test_sweep_launched_by_the_other_pad_edge_fails(path):
    time, vectors = path
    flipped = dict(vectors)
    flipped["v(pad)"] = VDD - vectors["v(pad)"]
    with pytest.raises(ClockError, match="launched"):
        sweep(time, flipped, HOLD, WINDOW)


@pytest.mark.parametrize("first, count", [(-1, 32), (32, 33), (0, 0)])
def test_sweep_codes_out_of_range_fail(path, first, count):
    with pytest.raises(ClockError, match="not within"):
        sweep(*path, HOLD, WINDOW, first, count)


# CODE STEPS

STEPS = 20 * NS + 20 * NS * np.arange(8)


def stepped_clocks(moves=()):
    """ck0 every 3.2 ns from 1 ns; each move (time, shift, length) shifts the edges after
    time by shift, for length seconds or for good."""
    ck0 = np.arange(1 * NS, 200 * NS, QUARTER)
    shifted = ck0.copy()
    for at, shift, length in moves:
        shifted[(ck0 > at) & (ck0 < at + length)] += shift
    word = shifted[::4]
    time = np.arange(0.0, 200 * NS, 5 * PS)
    vectors = {"v(ck0)": sample(wave(shifted, shifted + 2 * UI), time),
               "v(wck)": sample(wave(word, word + 8 * UI), time),
               "v(vdd)": np.full_like(time, VDD)}
    return time, vectors


def test_code_steps_small_move():
    found = code_steps(*stepped_clocks([(100 * NS, 15 * PS, np.inf)]), 12 * NS, STEPS)
    assert found["step_ck0_error_ps"] == pytest.approx(15, abs=0.1)
    assert found["step_offset_ps"] == pytest.approx(15, abs=0.1)
    assert found["step_slip"] == 0
    found = code_steps(*stepped_clocks([(100 * NS, -25 * PS, np.inf)]), 12 * NS, STEPS)
    assert found["step_ck0_error_ps"] == pytest.approx(25, abs=0.1)


def test_code_steps_excursion_is_no_slip():
    # one edge 450 ps early, then back on the grid
    found = code_steps(*stepped_clocks([(101 * NS, -450 * PS, 3 * NS)]), 12 * NS, STEPS)
    assert found["step_ck0_error_ps"] == pytest.approx(450, abs=0.1)
    assert found["step_offset_ps"] == pytest.approx(0, abs=0.1)
    assert found["step_slip"] == 0


@pytest.mark.parametrize("shift", [UI, -UI])
def test_code_steps_catch_a_divider_slip(shift):
    found = code_steps(*stepped_clocks([(100 * NS, shift, np.inf)]), 12 * NS, STEPS)
    assert found["step_offset_ps"] == pytest.approx(800, abs=0.1)
    assert found["step_slip"] == 1


def test_code_steps_stopped_clock_fails():
    time, vectors = stepped_clocks()
    vectors["v(wck)"] = np.zeros_like(time)
    with pytest.raises(ClockError):
        code_steps(time, vectors, 12 * NS, STEPS)


def test_code_steps_need_time_before_the_first_step():
    with pytest.raises(ClockError):
        code_steps(*stepped_clocks(), 12 * NS, STEPS - 6 * NS)


# COMMAND LINE

def write_wrdata(path, time, vectors):
    names = list(vectors)
    rows = np.column_stack([time] + [vectors[name] for name in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_command_line_prints_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "steps.txt", *stepped_clocks([(100 * NS, 15 * PS, np.inf)]))
    assert clocks.main(["step", str(tmp_path / "steps.txt"), "--start", "12n", "--steps", "20n:20n:8"]) == 0
    assert "step_slip = 0" in capsys.readouterr().out


def test_command_line_tags_the_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "steps.txt", *stepped_clocks([(100 * NS, 15 * PS, np.inf)]))
    assert clocks.main(["step", str(tmp_path / "steps.txt"), "--start", "12n", "--steps", "20n:20n:8",
                        "--tag", "c31"]) == 0
    out = capsys.readouterr().out
    assert "c31_step_slip = 0" in out
    assert "\nstep_slip" not in out


def test_command_line_needs_the_steps(tmp_path, capsys):
    write_wrdata(tmp_path / "steps.txt", *stepped_clocks())
    assert clocks.main(["step", str(tmp_path / "steps.txt"), "--start", "12n"]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_command_line_fails_on_a_bad_argument(tmp_path, capsys):
    write_wrdata(tmp_path / "steps.txt", *stepped_clocks())
    with pytest.raises(SystemExit) as stop:
        clocks.main(["step", str(tmp_path / "steps.txt"), "--gates", "a,b"])
    assert stop.value.code == 1
    assert capsys.readouterr().out.startswith("error:")


@pytest.mark.parametrize("name", ["wrdata_bad_number.txt", "wrdata_empty.txt", "no_such_file.txt"])
def test_command_line_fails_on_bad_input(name, capsys):
    assert clocks.main(["sweep", str(CASES / name)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error:")
    assert " = " not in out
