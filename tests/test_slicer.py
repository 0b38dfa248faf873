import re
from pathlib import Path

import numpy as np
import pytest

from duplex.slicer import (PERIOD, SWITCH, SYS_STAIRS, staircase_threshold, TRIALS, SlicerError, decision_time, kickback,
                           release_reading, main, sys_figures, window_edge,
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


# DECKS AGAINST THE TABLES

def deck_trials(path):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"x(\w+) (c\d\d) \w+ 0 trial (.*)$", line)
        if match:
            keys = dict(item.split("=") for item in match.group(3).split())
            pair, code = ("p", int(keys["cp"])) if "cp" in keys else ("n", int(keys.get("cn", 32)))
            found[match.group(1)] = (match.group(2), float(keys["cm"]), float(keys["x1"]), float(keys["x2"]),
                                     pair, code)
    return found


def test_slicer_deck_matches_the_trial_table():
    assert deck_trials("benches/slicer.sp") == TRIALS


def test_sys_deck_holds_the_staircase_nodes():
    deck = (ROOT / "benches/slicer_sys.sp").read_text()
    for clock, pad, ref, q in SYS_STAIRS.values():
        for node in (clock, pad, ref, q):
            assert f"v({node})" in deck
