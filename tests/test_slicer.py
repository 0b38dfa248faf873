import re
from pathlib import Path

import numpy as np
import pytest

from duplex.slicer import (DECISION_TRIALS, MID_TRIALS, PERIOD, READ, STEPS, SYS_STAIRS, TRIALS, TRIM_CODES, SlicerError,
                           bracket, decision_time, kickback, main, mid_figures, release_reading, search_steps,
                           search_threshold, slicer_figures, staircase_threshold, sys_figures, trim_figures, window_edge,
                           zero_crossing)

ROOT = Path(__file__).parent.parent
VDD = 1.2
PS = 1e-12
NS = 1e-9


def edge(t, start, width, low, high):
    return low + (high - low) * 0.5 * (1 + np.tanh((t - start) / (width / 2.2)))


# READINGS

def test_zero_crossing_known_answer_in_both_orders():
    assert zero_crossing(-4e-3, -0.1, 4e-3, 0.3) == pytest.approx(-2e-3)
    assert zero_crossing(4e-3, 0.3, -4e-3, -0.1) == pytest.approx(-2e-3)
    # a reading of the other sign gives the same zero
    assert zero_crossing(-4e-3, 0.1, 4e-3, -0.3) == pytest.approx(-2e-3)


def test_zero_crossing_needs_two_readings():
    with pytest.raises(SlicerError):
        zero_crossing(1e-3, 0.2, 1e-3, 0.1)
    with pytest.raises(SlicerError):
        zero_crossing(-1e-3, 0.2, 1e-3, 0.2)


def stage_waves(t, start, times):
    """Rising mid-rail crossings of ina, inb, dpa and dpb at the given delays, None for a stage that stays low."""
    return {name: (edge(t, start + delay, 20 * PS, 0, VDD) if delay is not None else np.zeros_like(t))
            for name, delay in zip(("ina", "inb", "dpa", "dpb"), times)}


def test_release_reading_of_the_nmos_stage():
    t = np.linspace(0, 2 * NS, 8001)
    stages = stage_waves(t, 1 * NS, (100 * PS, 103 * PS, None, None))
    assert release_reading(t, stages, 1 * NS, VDD) == pytest.approx(3 * PS, abs=0.1 * PS)
    stages = stage_waves(t, 1 * NS, (103 * PS, 100 * PS, None, None))
    assert release_reading(t, stages, 1 * NS, VDD) == pytest.approx(-3 * PS, abs=0.1 * PS)


def test_release_reading_of_the_pmos_stage_and_the_earlier_stage():
    t = np.linspace(0, 2 * NS, 8001)
    # dpb releases side a, dpa side b
    stages = stage_waves(t, 1 * NS, (None, None, 110 * PS, 108 * PS))
    assert release_reading(t, stages, 1 * NS, VDD) == pytest.approx(2 * PS, abs=0.1 * PS)
    # the NMOS stage is 20 ps earlier and decides
    stages = stage_waves(t, 1 * NS, (90 * PS, 91 * PS, 110 * PS, 108 * PS))
    assert release_reading(t, stages, 1 * NS, VDD) == pytest.approx(1 * PS, abs=0.1 * PS)


def test_release_reading_fails_when_a_side_stays_held():
    t = np.linspace(0, 2 * NS, 8001)
    with pytest.raises(SlicerError):
        release_reading(t, stage_waves(t, 1 * NS, (100 * PS, None, None, None)), 1 * NS, VDD)


def test_decision_time_either_way():
    t = np.linspace(0, 3 * NS, 6001)
    rising = edge(t, 1 * NS + 150 * PS, 20 * PS, 0, VDD)
    falling = edge(t, 1 * NS + 300 * PS, 20 * PS, VDD, 0)
    assert decision_time(t, rising, 1 * NS, VDD) == pytest.approx(150 * PS, abs=1 * PS)
    assert decision_time(t, falling, 1 * NS, VDD) == pytest.approx(300 * PS, abs=1 * PS)
    with pytest.raises(SlicerError):
        decision_time(t, np.zeros_like(t), 1 * NS, VDD)


def test_window_edge_takes_the_last_in_the_window():
    t = np.linspace(0, 10 * NS, 20001)
    clock = np.zeros_like(t)
    for start in (1 * NS, 4.2 * NS, 7.4 * NS):
        clock += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
    assert window_edge(t, clock, VDD, 0.5 * NS, 5 * NS) == pytest.approx(4.2 * NS, abs=1 * PS)
    with pytest.raises(SlicerError):
        window_edge(t, clock, VDD, 8 * NS, 9 * NS)


def staircase(values, bits):
    t = np.linspace(0, 30 * NS, 30001)
    clock = np.zeros_like(t)
    starts = [1 * NS + k * PERIOD for k in range(len(values))]
    for start in starts:
        clock += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
    changes = np.array([start - 1.6 * NS for start in starts])
    diff = np.asarray(values)[np.clip(np.searchsorted(changes, t, side="right") - 1, 0, len(values) - 1)]
    q = np.zeros_like(t)
    for start, bit in zip(starts, bits):
        q = np.where(t > start + 200 * PS, VDD * bit, q)
    return t, clock, diff, q


def test_staircase_threshold_midway():
    t, clock, diff, q = staircase([-3e-3, -1e-3, 1e-3, 3e-3], [0, 0, 1, 1])
    assert staircase_threshold(t, clock, diff, q, VDD) == pytest.approx(0, abs=0.05e-3)
    t, clock, diff, q = staircase([-3e-3, -1e-3, 1e-3, 3e-3], [0, 1, 1, 1])
    assert staircase_threshold(t, clock, diff, q, VDD) == pytest.approx(-2e-3, abs=0.05e-3)


def test_staircase_threshold_needs_low_then_high():
    for bits in ([0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 1, 0, 0]):
        t, clock, diff, q = staircase([-3e-3, -1e-3, 1e-3, 3e-3], bits)
        with pytest.raises(SlicerError):
            staircase_threshold(t, clock, diff, q, VDD)


# KICKBACK

def kick_run(step, kick):
    t = np.linspace(0, 10 * NS, 10001)
    vectors = {}
    for level in ("h", "l"):
        clocks = []
        for phase in range(4):
            clock = np.zeros_like(t)
            start = 1 * NS + phase * 0.8 * NS
            while start < 9.5 * NS:
                clock += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
                start += PERIOD
            vectors[f"v(c{'7' if level == 'h' else '8'}{phase})"] = clock
            clocks.append(start)
        pad = np.full_like(t, 0.95 if level == "h" else 0.25)
        ref = pad - 1e-3
        if level == step:
            pad = pad + kick * (t > 4 * NS)
        vectors[f"v(pad{level})"] = pad
        vectors[f"v(ref{level})"] = ref
    return t, vectors


def test_kickback_from_the_resting_value():
    t, vectors = kick_run("l", 2e-3)
    assert kickback(t, vectors, VDD) == pytest.approx(2e-3)
    t, vectors = kick_run("h", -3e-3)
    assert kickback(t, vectors, VDD) == pytest.approx(3e-3)
    t, vectors = kick_run("h", 0.0)
    assert kickback(t, vectors, VDD) == pytest.approx(0, abs=1e-12)


# RUN FILES

def sys_run(path, thresholds):
    """A synthetic slicer_sys.txt: three staircases of 3 mV steps from -18 mV, one decision a step."""
    t = np.linspace(0, 42.4 * NS, 42401)
    columns = {}
    for (mode, (clock, pad, ref, q)), first in zip(SYS_STAIRS.items(), (0.35 * NS, 1.15 * NS, 1.95 * NS)):
        starts = [first + k * PERIOD for k in range(13)]
        wave = np.zeros_like(t)
        for start in starts:
            wave += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
        level = np.full_like(t, -18e-3)
        for k, start in enumerate(starts[1:], 1):
            level = np.where(t > start - 1.6 * NS, -18e-3 + 3e-3 * k, level)
        decided = np.zeros_like(t)
        for start in starts:
            decided = np.where(t > start + 200 * PS, VDD * float(np.interp(start, t, level) > thresholds[mode]), decided)
        columns[f"v({clock})"] = wave
        columns[f"v({pad})"] = mode + level
        columns[f"v({ref})"] = np.full_like(t, mode)
        columns[f"v({q})"] = decided
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for i in range(t.size):
            out.write(" ".join(f"{value:.12e}" for value in [t[i]] + [columns[n][i] for n in names]) + "\n")


def test_sys_figures_known_offsets(tmp_path):
    sys_run(tmp_path / "slicer_sys.txt", {0.25: -2e-3, 0.6: 1e-3, 0.95: 7e-3})
    figures, errors = sys_figures(tmp_path / "slicer_sys.txt")
    assert errors == []
    # each staircase reads to its half step, 1.5 mV
    assert [value for _, value in figures] == pytest.approx([1.5, 1.5, 7.5], abs=0.05)


def test_sys_figures_refuse_an_offset_beyond_the_staircase(tmp_path):
    sys_run(tmp_path / "slicer_sys.txt", {0.25: -2e-3, 0.6: 1e-3, 0.95: -30e-3})
    figures, errors = sys_figures(tmp_path / "slicer_sys.txt")
    assert [value for _, value in figures] == pytest.approx([1.5, 1.5], abs=0.05)
    assert len(errors) == 1 and "0.95" in errors[0]
    # the other offsets still print, and the missing one leaves its row unmeasured
    assert main(["sys", "--folder", str(tmp_path)]) == 0


def test_main_fails_on_a_missing_or_garbled_run(tmp_path):
    assert main(["sys", "--folder", str(tmp_path)]) == 1
    (tmp_path / "slicer_sys.txt").write_text("time v(c00)\n0 0.1\n1e-9 garbled\n")
    assert main(["sys", "--folder", str(tmp_path)]) == 1
    (tmp_path / "slicer.txt").write_text("time v(c00)\n0 0.1\n1e-9 0.2\n")
    assert main(["slicer", "--folder", str(tmp_path)]) == 1
    assert main(["kick", "--folder", str(tmp_path)]) == 1


# TRIM ARITHMETIC

def staircase_thresholds(step, start=-0.1, weights=None):
    """Thresholds at the tested codes of a binary trim, code 0 at start, from per-bit weights in volts."""
    weights = weights or [step * (1 << bit) for bit in range(6)]
    return {code: start + sum(weights[bit] for bit in range(6) if code >> bit & 1) for code in TRIM_CODES}


def test_trim_figures_of_an_ideal_staircase():
    trim = trim_figures("n", staircase_thresholds(2.5e-3, start=-0.08))
    # code 32 sits 80 mV above code 0 and 77.5 mV below code 63
    assert trim["reach"] == pytest.approx([80.0, 77.5])
    assert trim["step_max"] == pytest.approx(2.5)
    assert trim["step_min"] == pytest.approx(2.5)
    assert trim["residue"] == pytest.approx(0, abs=1e-9)


def test_trim_figures_of_a_falling_staircase_count_positive():
    trim = trim_figures("p", staircase_thresholds(-2e-3, start=0.07))
    assert trim["reach"] == pytest.approx([64.0, 62.0])
    assert trim["step_min"] == pytest.approx(2.0)


def test_trim_figures_flag_a_code_that_goes_backwards():
    # bit 5 worth 16 steps and bit 4 worth 32: the carry into bit 5 steps back by 31
    weights = [1e-3 * w for w in (1, 2, 4, 8, 32, 16)]
    trim = trim_figures("n", staircase_thresholds(0, weights=weights))
    assert trim["step_min"] == pytest.approx(16 - 47)
    assert trim["step_max"] == pytest.approx(32 - 15)


def test_trim_residue_from_a_code_off_its_weights():
    thresholds = staircase_thresholds(2e-3)
    thresholds[33] += 0.6e-3
    thresholds[63] -= 0.4e-3
    assert trim_figures("n", thresholds)["residue"] == pytest.approx(0.6)
    thresholds[33] -= 0.6e-3
    thresholds[31] += 0.9e-3
    assert trim_figures("n", thresholds)["residue"] == pytest.approx(0.9)


def test_trim_figures_need_every_code():
    thresholds = staircase_thresholds(2e-3)
    del thresholds[16]
    with pytest.raises(SlicerError):
        trim_figures("n", thresholds)


def test_bracket_takes_the_nearest_levels_either_side():
    levels = [0.0, -0.064, -0.032, -0.048, -0.040, -0.036, -0.038, -0.037]
    decisions = [1, 0, 1, 0, 0, 1, 0, 1]
    assert bracket(levels, decisions) == (6, 7)
    with pytest.raises(SlicerError):
        bracket(levels, [0] * 8)
    with pytest.raises(SlicerError):
        bracket([0.0, 0.01, -0.01], [1, 0, 0])


# SEARCH RUN FILES

def search_run(thresholds, first=7.0 * NS, against=()):
    """A synthetic slicer.txt: every trial bisects its threshold from its third edge, one step a word."""
    t = np.linspace(0, first + (STEPS + 1) * PERIOD, 16001)
    columns = {}
    for index in list(TRIALS) + list(DECISION_TRIALS):
        clock = np.zeros_like(t)
        for cycle in range(STEPS + 3):
            start = first + (cycle - 2) * PERIOD
            clock += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
        threshold = thresholds.get(index, 0.0)
        low, high = -0.192, 0.192
        level = 0.010 if index in DECISION_TRIALS else 0.0
        diff = np.full_like(t, level)
        q = np.zeros_like(t)
        stages = {name: np.zeros_like(t) for name in ("ina", "inb", "dpa", "dpb")}
        for step in range(STEPS):
            at = first + step * PERIOD
            decided = int(level > threshold)
            q = np.where(t > at + 200 * PS, VDD * decided, q)
            # side a released first by 5 ps a mV above the threshold
            lead = (level - threshold) * 5e3 * PS * (-1 if index in against else 1)
            stages["ina"] += edge(t, at + 100 * PS - lead / 2, 10 * PS, 0, VDD) - edge(t, at + 1.6 * NS, 10 * PS, 0, VDD)
            stages["inb"] += edge(t, at + 100 * PS + lead / 2, 10 * PS, 0, VDD) - edge(t, at + 1.6 * NS, 10 * PS, 0, VDD)
            if index in DECISION_TRIALS:
                level = 0.010 if step % 2 else -0.010
            else:
                low, high = (low, level) if decided else (level, high)
                level = (low + high) / 2
            diff = np.where(t > at + READ, level, diff)
        columns[f"v(ck{index})"] = clock
        columns[f"v(q{index})"] = q
        columns[f"v(qb{index})"] = VDD - q
        columns[f"v(xt{index}.pad)"] = 0.6 + diff
        columns[f"v(xt{index}.ref)"] = np.full_like(t, 0.6)
        for name, wave in stages.items():
            columns[f"v(xt{index}.xs.{name})"] = wave
    return t, columns


def write_run(path, t, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for i in range(t.size):
            out.write(" ".join(f"{value:.12e}" for value in [t[i]] + [columns[n][i] for n in names]) + "\n")


def trial_thresholds(n_step, p_step):
    found = {}
    for index, (_, _, pair, code) in TRIALS.items():
        step = n_step if pair == "n" else p_step
        found[index] = -0.075 + step * code + (0.00131 if pair == "n" else -0.00213)
    return found


def test_search_steps_read_every_decision():
    t, columns = search_run(trial_thresholds(2.4e-3, 2.2e-3))
    levels, decisions, edges = search_steps(t, columns, 0, VDD)
    assert levels[0] == pytest.approx(0)
    assert list(decisions[:3]) == [1, 0, 1]
    assert np.diff(edges) == pytest.approx(np.full(STEPS - 1, PERIOD), abs=2 * PS)


def test_search_threshold_falls_back_on_the_bracket_when_the_latch_disagrees():
    thresholds = trial_thresholds(2.4e-3, 2.2e-3)
    t, columns = search_run(thresholds, against=(3,))
    found, refined = search_threshold(t, columns, 3, VDD)
    assert not refined
    # ten decisions over +-192 mV leave a bracket of 0.375 mV
    assert found == pytest.approx(thresholds[3], abs=0.19e-3)
    found, refined = search_threshold(t, columns, 4, VDD)
    assert refined and found == pytest.approx(thresholds[4], abs=0.02e-3)


def test_slicer_figures_from_a_known_search(tmp_path):
    write_run(tmp_path / "slicer.txt", *search_run(trial_thresholds(2.4e-3, 2.2e-3)))
    figures, errors = slicer_figures(tmp_path / "slicer.txt")
    assert errors == []
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    assert found["trim_n_reach_mv"] == pytest.approx([76.8, 74.4], abs=0.05)
    assert found["trim_p_reach_mv"] == pytest.approx([70.4, 68.2], abs=0.05)
    # the n step is the larger and the p step the smaller, whichever pair is named first
    assert found["trim_step_max_mv"] == pytest.approx([2.4], abs=0.05)
    assert found["trim_step_min_mv"] == pytest.approx([2.2], abs=0.05)
    assert found["trim_n_residue_mv"][0] == pytest.approx(0, abs=0.05)
    assert found["decision_ps"][0] == pytest.approx(200, abs=2)
    # the untrimmed offsets come from the slicer_mid deck
    assert "offset_sys_mv" not in found


def test_slicer_figures_pick_the_worst_in_both_orders(tmp_path):
    write_run(tmp_path / "slicer.txt", *search_run(trial_thresholds(2.2e-3, 2.6e-3)))
    figures, _ = slicer_figures(tmp_path / "slicer.txt")
    found = dict(figures)
    assert found["trim_step_max_mv"] == pytest.approx(2.6, abs=0.05)
    assert found["trim_step_min_mv"] == pytest.approx(2.2, abs=0.05)


def test_slicer_figures_leave_out_a_threshold_beyond_the_window(tmp_path):
    thresholds = trial_thresholds(2.4e-3, 2.2e-3)
    thresholds[9] = 0.2
    write_run(tmp_path / "slicer.txt", *search_run(thresholds))
    figures, errors = slicer_figures(tmp_path / "slicer.txt")
    names = [name for name, _ in figures]
    assert "trim_n_reach_mv" not in names and "trim_step_max_mv" not in names
    assert "trim_p_reach_mv" in names
    assert any("n63" in error for error in errors)


def mid_run(path, thresholds):
    t, columns = search_run(thresholds)
    keep = {name: wave for name, wave in columns.items()
            if any(name in (f"v(ck{k})", f"v(q{k})", f"v(qb{k})") or name.startswith(f"v(xt{k}.") for k in MID_TRIALS)}
    write_run(path, t, keep)


def test_mid_figures_known_offsets_in_both_orders(tmp_path):
    mid_run(tmp_path / "slicer_mid.txt", {0: 3.11e-3, 1: -6.73e-3})
    figures, errors = mid_figures(tmp_path / "slicer_mid.txt")
    assert errors == []
    assert [name for name, _ in figures] == ["offset_sys_mv", "offset_sys_mv"]
    assert [value for _, value in figures] == pytest.approx([3.11, 6.73], abs=0.05)
    mid_run(tmp_path / "slicer_mid.txt", {0: -6.73e-3, 1: 3.11e-3})
    figures, _ = mid_figures(tmp_path / "slicer_mid.txt")
    assert [value for _, value in figures] == pytest.approx([6.73, 3.11], abs=0.05)


def test_mid_figures_leave_out_an_offset_beyond_the_window(tmp_path):
    # a trim swap moves the mid-code threshold by some 60 mV, which the window still holds
    mid_run(tmp_path / "slicer_mid.txt", {0: 58.0e-3, 1: 0.2})
    figures, errors = mid_figures(tmp_path / "slicer_mid.txt")
    assert [value for _, value in figures] == pytest.approx([58.0], abs=0.05)
    assert any("p32" in error for error in errors)


def test_main_fails_on_a_missing_or_garbled_mid_run(tmp_path):
    assert main(["mid", "--folder", str(tmp_path)]) != 0
    (tmp_path / "slicer_mid.txt").write_text("time v(ck0)\n0 0\n1e-9 x\n")
    assert main(["mid", "--folder", str(tmp_path)]) != 0


# DECKS AGAINST THE TABLES

def deck_trials(path):
    found = {}
    text = (ROOT / path).read_text()
    for line in text.splitlines():
        match = re.match(r"xt(\d+) ck(\d+) pad(\d+) ref(\d+) q\d+ qb\d+ vdd 0 trial ?(.*)$", line)
        if match:
            index = int(match.group(1))
            assert {int(match.group(2)), int(match.group(3)), int(match.group(4))} == {index}
            keys = dict(item.split("=") for item in match.group(5).split())
            mode = float(re.search(rf"^vref{index} ref{index} 0 (\S+)$", text, re.M).group(1))
            pair, code = ("p", int(keys["cp"])) if "cp" in keys else ("n", int(keys.get("cn", 32)))
            found[index] = (mode, pair, code)
    return found


def test_slicer_deck_matches_the_trial_table():
    found = deck_trials("benches/slicer.sp")
    assert {index: found[index] for index in TRIALS} == {index: (mode, pair, code)
                                                           for index, (_, mode, pair, code) in TRIALS.items()}
    assert {index: found[index] for index in DECISION_TRIALS} == {index: (mode, "n", 32)
                                                                    for index, (_, mode) in DECISION_TRIALS.items()}
    assert len(found) == len(TRIALS) + len(DECISION_TRIALS)


def test_sys_deck_holds_the_staircase_nodes():
    deck = (ROOT / "benches/slicer_sys.sp").read_text()
    for clock, pad, ref, q in SYS_STAIRS.values():
        for node in (clock, pad, ref, q):
            assert f"v({node})" in deck


def test_mid_deck_matches_its_trial_table():
    found = deck_trials("benches/slicer_mid.sp")
    assert found == {index: (mode, "n", 32) for index, (_, mode) in MID_TRIALS.items()}
    slicer = deck_trials("benches/slicer.sp")
    for index, (name, mode) in MID_TRIALS.items():
        trial = [k for k, (trial_name, _, _, _) in TRIALS.items() if trial_name == name][0]
        assert slicer[trial][0] == mode and slicer[trial][2] == 32
