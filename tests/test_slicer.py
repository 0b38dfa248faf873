import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duplex import slicer
from duplex.slicer import (PERIOD, READ, SYS_STAIRS, SlicerError, aperture, bracket_threshold, decision_time,
                           group_instants, group_thresholds, kickback, main, mid_figures, mode_clusters, noise_figures,
                           noise_rms, slicer_figures, staircase_threshold, step_crossing, step_instant, sys_figures,
                           trial_words, trim_codes, trim_figures, trim_table, trim_thresholds)

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(Path(__file__).parent / "cases"))
from slicer_runs import NS, PS, VDD, bisection, edge, search_run, timing, write_run  # noqa: E402


# WORDS

def test_mode_clusters_join_close_levels_only():
    found = mode_clusters([0.25, 0.2508, 0.95, 0.6012, 0.6, 0.9501])
    assert list(found) == pytest.approx([0.2504, 0.2504, 0.95005, 0.6006, 0.6006, 0.95005], abs=1e-4)


def test_step_crossing_known_times_both_ways():
    t = np.arange(0, 4 * NS, 1 * PS)
    rising = 0.23 + 0.04 * np.clip((t - 2.0 * NS - 37 * PS) / (50 * PS) + 0.5, 0, 1)
    step, middle, way = step_crossing(t, rising, 2.0 * NS)
    assert (step, middle, way) == (pytest.approx(37 * PS, abs=0.05 * PS), pytest.approx(0.25), True)
    falling = 0.27 - 0.04 * np.clip((t - 2.0 * NS + 12 * PS) / (50 * PS) + 0.5, 0, 1)
    step, _, way = step_crossing(t, falling, 2.0 * NS)
    assert (step, way) == (pytest.approx(-12 * PS, abs=0.05 * PS), False)
    assert np.isnan(step_crossing(t, np.full_like(t, 0.25), 2.0 * NS)[0])


def test_step_crossing_fails_on_a_pulse():
    t = np.arange(0, 4 * NS, 1 * PS)
    pulse = 0.25 + 0.04 * ((t > 1.8 * NS) & (t < 2.2 * NS))
    with pytest.raises(SlicerError, match="once"):
        step_crossing(t, pulse, 2.0 * NS)


def test_words_carry_codes_levels_and_settling():
    words = [(0, 32, 0.95, 0.003), (0, 32, 0.95, -0.004), (63, 32, 0.95, 0.010), (63, 32, 0.95, 0.2),
             (32, 32, 0.25, 0.0011, 45 * PS, True)]
    t, columns = search_run({0: ("ck1", words)}, lambda *key: -0.001 if key[1] == 0 else 0.15,
                            lambda *key: 50 * PS, coded=(0,))
    found = trial_words(t, columns, 0, "ck1", VDD)
    assert [(w.code_n, w.code_p, w.mode) for w in found[:5]] == [(0, 32, 0.95)] * 2 + [(63, 32, 0.95)] * 2 + [(32, 32, 0.25)]
    assert [w.level for w in found[:4]] == pytest.approx([0.003, -0.004, 0.010, 0.2], abs=1e-6)
    assert [w.decision for w in found[:5]] == [1, 0, 0, 1, 1]
    # the word after a code or level change is settling
    assert [w.settle for w in found[:5]] == [False, False, True, False, True]
    assert found[4].step == pytest.approx(45 * PS, abs=0.1 * PS) and found[4].rising
    assert found[4].level == pytest.approx(0.0011, abs=1e-6)
    assert np.diff([w.edge for w in found]) == pytest.approx(PERIOD, abs=1 * PS)


def test_words_need_both_codes_or_neither():
    t, columns = search_run({0: ("ck0", [(0, 32, 0.95, 0.0)])}, lambda *key: 0.0, lambda *key: 0.0, coded=(0,))
    del columns["v(cp0)"]
    with pytest.raises(SlicerError, match="one trim code"):
        trial_words(t, columns, 0, "ck0", VDD)


# BRACKETS

def test_bracket_threshold_known_answer_in_any_order():
    assert bracket_threshold([0.0, -0.002, -0.001, -0.0015], [1, 0, 1, 0]) == (pytest.approx(-0.00125), pytest.approx(0.0005))
    assert bracket_threshold([-0.0015, -0.001, -0.002, 0.0], [0, 1, 0, 1]) == (pytest.approx(-0.00125), pytest.approx(0.0005))


def test_bracket_threshold_fails_one_way_or_against_the_input():
    with pytest.raises(SlicerError, match="one way"):
        bracket_threshold([0.0, 0.01], [1, 1])
    with pytest.raises(SlicerError, match="decided high"):
        bracket_threshold([0.0, 0.001, -0.001], [1, 0, 0])


def test_step_instant_rising_and_falling():
    # a rising step before the instant is seen high
    assert step_instant([60e-12, 30e-12, 45e-12, 40e-12], [0, 1, 0, 1], True) == (pytest.approx(42.5e-12), pytest.approx(5e-12))
    # a falling step before the instant is seen low
    assert step_instant([60e-12, 30e-12, 45e-12, 40e-12], [1, 0, 1, 0], False) == (pytest.approx(42.5e-12), pytest.approx(5e-12))


def test_step_instant_fails_out_of_order_or_all_alike():
    with pytest.raises(SlicerError, match="taken"):
        step_instant([30e-12, 40e-12], [0, 1], True)
    with pytest.raises(SlicerError, match="alike"):
        step_instant([30e-12, 40e-12], [1, 1], True)


def test_group_thresholds_and_instants_from_a_search():
    words = [(32, 32, 0.25, level) for level in bisection(0.00137)]
    words += [(32, 32, 0.25, 0.00137, step, True) for step in timing(41.3 * PS, True)]
    words += [(32, 32, 0.25, 0.00137, step, False) for step in timing(47.9 * PS, False)]
    instants = {True: 41.3 * PS, False: 47.9 * PS}
    t, columns = search_run({0: ("ck1", words)}, lambda *key: 0.00137, lambda trial, mode, rising: instants[rising], coded=(0,))
    found = trial_words(t, columns, 0, "ck1", VDD)
    threshold, width = group_thresholds(found)[(32, 32, 0.25)]
    assert threshold == pytest.approx(0.00137, abs=width / 2 + 1e-9) and width == pytest.approx(0.125e-3)
    timed = group_instants(found)
    assert timed[(0.25, True)][0] == pytest.approx(41.3 * PS, abs=0.2 * PS)
    assert timed[(0.25, False)][0] == pytest.approx(47.9 * PS, abs=0.2 * PS)


# APERTURE

def aperture_run(instants, centre_error=0.0):
    """The slicer deck's three trials on ck1: data at 0.25 and 0.95 V, the edge slicer at 0.6 V."""
    thresholds = {0: 0.0021, 1: -0.0013, 2: 0.0004}
    modes = {0: 0.25, 1: 0.95, 2: 0.6}
    trials = {}
    for trial in (0, 1, 2):
        words = [(32, 32, modes[trial], level) for level in bisection(thresholds[trial])]
        for rising in (True, False):
            words += [(32, 32, modes[trial], thresholds[trial] + centre_error * (trial == 1), step, rising)
                      for step in timing(instants[trial][rising], rising)]
        trials[trial] = ("ck1", words)
    return search_run(trials, lambda trial, *key: thresholds[trial],
                      lambda trial, mode, rising: instants[trial][rising], coded=(0, 1))


def aperture_words(run):
    t, columns = run
    return {trial: trial_words(t, columns, trial, "ck1", VDD) for trial in (0, 1, 2)}


def test_aperture_is_the_worst_shift_from_the_edge_slicer():
    instants = {0: {True: 52 * PS, False: 48 * PS}, 1: {True: 41 * PS, False: 57 * PS}, 2: {True: 44 * PS, False: 45 * PS}}
    assert aperture(aperture_words(aperture_run(instants))) == pytest.approx(12 * PS, abs=0.4 * PS)
    # the same shift the other way, and on the other data slicer
    instants = {0: {True: 32 * PS, False: 48 * PS}, 1: {True: 41 * PS, False: 45 * PS}, 2: {True: 44 * PS, False: 45 * PS}}
    assert aperture(aperture_words(aperture_run(instants))) == pytest.approx(12 * PS, abs=0.4 * PS)


def test_aperture_fails_on_a_step_off_its_threshold():
    instants = {trial: {True: 45 * PS, False: 45 * PS} for trial in (0, 1, 2)}
    with pytest.raises(SlicerError, match="centred"):
        aperture(aperture_words(aperture_run(instants, centre_error=3e-3)))


def test_slicer_figures_from_a_run_file(tmp_path):
    instants = {0: {True: 52 * PS, False: 48 * PS}, 1: {True: 41 * PS, False: 57 * PS}, 2: {True: 44 * PS, False: 55 * PS}}
    write_run(tmp_path / "slicer.txt", *aperture_run(instants))
    figures, errors = slicer_figures(tmp_path / "slicer.txt")
    assert errors == []
    assert figures == [("aperture_ps", pytest.approx(8, abs=0.4))]


# TRIM ARITHMETIC

def trim_from_weights(start, binary, units, binary_bits):
    """Thresholds at every code of a trim whose binary bits and thermometer units have the given weights."""
    table = {}
    for code in range(64):
        value = start + sum(units[:code >> binary_bits])
        value += sum(binary[bit] for bit in range(binary_bits) if code >> bit & 1)
        table[code] = value
    return table


def test_trim_codes_of_each_decoding():
    assert trim_codes(6) == [0, 1, 2, 4, 8, 16, 31, 32, 33, 63]
    assert trim_codes(4) == [0, 1, 2, 4, 8, 15, 16, 31, 32, 33, 47, 48, 63]


def test_trim_figures_of_an_ideal_thermometer_trim():
    measured = trim_from_weights(-0.08, [2.5e-3 * (1 << bit) for bit in range(4)], [0.04] * 3, 4)
    trim = trim_figures({code: measured[code] for code in trim_codes(4)}, 4)
    # code 32 sits 80 mV above code 0 and 77.5 mV below code 63
    assert trim["reach"] == pytest.approx([80.0, 77.5])
    assert trim["step_max"] == pytest.approx(2.5)
    assert trim["step_min"] == pytest.approx(2.5)
    assert trim["residue"] == pytest.approx(0, abs=1e-9)
    table, sign = trim_table({code: measured[code] for code in trim_codes(4)}, 4)
    assert sign == 1 and table == pytest.approx([measured[code] for code in range(64)])


def test_trim_figures_of_a_wide_and_a_narrow_unit():
    # unit 2 is 3 mV wide of 40 and unit 3 2 mV short: the carries into them step 5.5 and 0.5 mV
    units = [0.04, 0.043, 0.038]
    measured = trim_from_weights(-0.08, [2.5e-3 * (1 << bit) for bit in range(4)], units, 4)
    trim = trim_figures({code: measured[code] for code in trim_codes(4)}, 4)
    assert trim["step_max"] == pytest.approx(5.5)
    assert trim["step_min"] == pytest.approx(0.5)
    units = [0.038, 0.043, 0.04]
    measured = trim_from_weights(-0.08, [2.5e-3 * (1 << bit) for bit in range(4)], units, 4)
    trim = trim_figures({code: measured[code] for code in trim_codes(4)}, 4)
    assert trim["step_max"] == pytest.approx(5.5)
    assert trim["step_min"] == pytest.approx(0.5)


def test_trim_figures_flag_a_code_that_goes_backwards():
    # bit 5 worth 16 steps and bit 4 worth 32: the carry into bit 5 steps back by 31
    measured = trim_from_weights(0.0, [1e-3 * w for w in (1, 2, 4, 8, 32, 16)], [], 6)
    trim = trim_figures({code: measured[code] for code in trim_codes(6)}, 6)
    assert trim["step_min"] == pytest.approx(16 - 47)
    assert trim["step_max"] == pytest.approx(32 - 15)


def test_trim_figures_of_a_falling_trim_count_positive():
    measured = trim_from_weights(0.07, [-2e-3 * (1 << bit) for bit in range(6)], [], 6)
    trim = trim_figures({code: measured[code] for code in trim_codes(6)}, 6)
    assert trim["reach"] == pytest.approx([64.0, 62.0])
    assert trim["step_min"] == pytest.approx(2.0)


def test_trim_residue_from_a_code_off_its_weights():
    measured = trim_from_weights(-0.08, [2.5e-3 * (1 << bit) for bit in range(4)], [0.04] * 3, 4)
    found = {code: measured[code] for code in trim_codes(4)}
    found[47] += 0.6e-3
    found[33] -= 0.4e-3
    trim = trim_figures(found, 4)
    assert trim["residue"] == pytest.approx(0.6)
    # the measured step 47 to 48 is 0.6 mV short, the one 32 to 33 0.4 mV
    assert trim["step_min"] == pytest.approx(2.5 - 0.6)


def test_trim_figures_need_every_code():
    measured = trim_from_weights(-0.08, [2.5e-3 * (1 << bit) for bit in range(4)], [0.04] * 3, 4)
    found = {code: measured[code] for code in trim_codes(4) if code != 47}
    with pytest.raises(SlicerError, match="47"):
        trim_figures(found, 4)


def test_trim_thresholds_take_one_pair_at_its_level():
    found = {(0, 32, 0.9501): (-0.08, 1e-4), (63, 32, 0.95): (0.077, 1e-4), (32, 0, 0.95): (0.5, 1e-4),
             (32, 0, 0.25): (-0.07, 1e-4), (32, 63, 0.2502): (0.071, 1e-4)}
    assert trim_thresholds(found, "n", 0.95) == {0: -0.08, 63: 0.077}
    assert trim_thresholds(found, "p", 0.25) == {0: -0.07, 63: 0.071}


# MID DECK

def mid_run(offsets, imbalance_wrong=(), middle=None):
    """The slicer_mid deck's four trials: two searches at mid code, then 10 mV decisions.

    Trial 1's threshold at 0.6 V is middle where given, and its offset otherwise.
    """
    modes = {0: 0.95, 1: 0.25}
    trials = {}
    for trial in (0, 1):
        words = [(32, 32, modes[trial], level) for level in bisection(offsets[trial])]
        words += [(32, 32, modes[trial], sign * 0.01) for sign in (1, -1, 1)]
        if trial == 1:
            words += [(32, 32, 0.6, sign * 0.01) for sign in (1, 1, -1, 1)]
        trials[trial] = (f"ck{trial}", words)
    for trial in (2, 3):
        trials[trial] = (f"ck{trial}", [(32, 32, mode, sign * 0.01) for mode in (0.25, 0.6, 0.95) for sign in (1, 1, -1)])

    def threshold(trial, code_n, code_p, mode):
        if trial in (2, 3):
            return 0.02 if (trial, mode) in imbalance_wrong else 0.0
        if trial == 1 and mode == 0.6 and middle is not None:
            return middle
        return offsets.get(trial, 0.0)
    return search_run(trials, threshold, lambda *key: 0.0, coded=(0, 1, 2, 3))


def test_mid_figures_known_answers_in_both_orders(tmp_path):
    write_run(tmp_path / "slicer_mid.txt", *mid_run({0: 3.11e-3, 1: -6.73e-3}))
    figures, errors = mid_figures(tmp_path / "slicer_mid.txt")
    assert errors == []
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    assert found["offset_sys_mv"] == pytest.approx([3.11, 6.73], abs=0.07)
    assert found["decision_ps"] == pytest.approx([150], abs=6)
    assert found["imbalance_errors"] == [0]
    write_run(tmp_path / "slicer_mid.txt", *mid_run({0: -6.73e-3, 1: 3.11e-3}, imbalance_wrong=((2, 0.25), (3, 0.6))))
    found = {}
    for name, value in mid_figures(tmp_path / "slicer_mid.txt")[0]:
        found.setdefault(name, []).append(value)
    assert found["offset_sys_mv"] == pytest.approx([6.73, 3.11], abs=0.07)
    # +10 mV decided low twice at 0.25 V on trial 2, and once at 0.6 V on trial 3 after its settling word
    assert found["imbalance_errors"] == [3]


def test_mid_figures_leave_out_an_offset_beyond_the_search(tmp_path):
    write_run(tmp_path / "slicer_mid.txt", *mid_run({0: 3.11e-3, 1: 0.2}))
    figures, errors = mid_figures(tmp_path / "slicer_mid.txt")
    assert [value for name, value in figures if name == "offset_sys_mv"] == pytest.approx([3.11], abs=0.07)
    assert any("trial 1" in error for error in errors)


def test_mid_figures_keep_the_offsets_when_the_middle_level_decides_one_way(tmp_path):
    write_run(tmp_path / "slicer_mid.txt", *mid_run({0: 3.11e-3, 1: -6.73e-3}, middle=0.02))
    figures, errors = mid_figures(tmp_path / "slicer_mid.txt")
    assert [value for name, value in figures if name == "offset_sys_mv"] == pytest.approx([3.11, 6.73], abs=0.07)
    assert "decision_ps" not in [name for name, _ in figures]
    assert any("0.6 V" in error for error in errors)


def test_main_fails_on_a_missing_or_garbled_run(tmp_path):
    for deck in ("slicer", "mid", "kick", "sys", "cap"):
        assert main([deck, "--folder", str(tmp_path)]) == 1
    (tmp_path / "slicer_mid.txt").write_text("time v(ck0)\n0 0\n1e-9 x\n")
    assert main(["mid", "--folder", str(tmp_path)]) == 1
    (tmp_path / "slicer.txt").write_text("time v(ck1)\n0 0.1\n1e-9 0.2\n")
    assert main(["slicer", "--folder", str(tmp_path)]) == 1


# NOISE

def test_noise_of_a_white_density_over_the_window():
    frequency = np.logspace(6, 13, 4001)
    density = np.full_like(frequency, 20e-9)
    # sinc squared has a noise bandwidth of 1/(2T)
    assert noise_rms(frequency, density, 100 * PS) == pytest.approx(20e-9 * np.sqrt(1 / (2 * 100 * PS)), rel=0.01)
    assert noise_rms(frequency, density, 50 * PS) == pytest.approx(20e-9 * np.sqrt(1 / (2 * 50 * PS)), rel=0.01)


def test_noise_refuses_a_garbled_spectrum():
    with pytest.raises(SlicerError):
        noise_rms([1e6, 1e6], [1e-9, 1e-9], 100 * PS)
    with pytest.raises(SlicerError):
        noise_rms([1e6, 1e7], [1e-9, 1e-9], 0.0)


def test_noise_figures_from_the_deck_files(tmp_path):
    frequency = np.logspace(6, 13, 2001)
    for index, (level, window) in enumerate(((20e-9, 100e-12), (10e-9, 140e-12), (30e-9, 70e-12))):
        write_run(tmp_path / f"noise{index}.txt", frequency,
                  {"inoise_spectrum": np.full_like(frequency, level), "span": np.full_like(frequency, window)})
    figures, errors = noise_figures(tmp_path)
    assert errors == []
    rms = [value for name, value in figures if name == "noise_rms_v"]
    assert rms == pytest.approx([20e-9 * np.sqrt(5e9), 10e-9 * np.sqrt(1 / 280e-12), 30e-9 * np.sqrt(1 / 140e-12)], rel=0.01)
    (tmp_path / "noise2.txt").unlink()
    figures, errors = noise_figures(tmp_path)
    assert len([name for name, _ in figures if name == "noise_rms_v"]) == 2 and "0.95" in errors[0]


# DECISION TIME AND STAIRCASE

def test_decision_time_either_way():
    t = np.linspace(0, 3 * NS, 6001)
    rising = edge(t, 1 * NS + 150 * PS, 20 * PS, 0, VDD)
    falling = edge(t, 1 * NS + 300 * PS, 20 * PS, VDD, 0)
    assert decision_time(t, rising, 1 * NS, VDD) == pytest.approx(150 * PS, abs=1 * PS)
    assert decision_time(t, falling, 1 * NS, VDD) == pytest.approx(300 * PS, abs=1 * PS)
    with pytest.raises(SlicerError):
        decision_time(t, np.zeros_like(t), 1 * NS, VDD)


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
    write_run(path, t, columns)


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


# KICKBACK

def kick_run(step, kick):
    t = np.linspace(0, 10 * NS, 10001)
    vectors = {}
    for level in ("h", "l"):
        for phase in range(4):
            clock = np.zeros_like(t)
            start = 1 * NS + phase * 0.8 * NS
            while start < 9.5 * NS:
                clock += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
                start += PERIOD
            vectors[f"v(c{'7' if level == 'h' else '8'}{phase})"] = clock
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


# DECKS AGAINST THE TABLES

def deck_vector(text, name):
    match = re.search(rf"^compose {name} values (.*)$", text, re.M)
    return [float(value) for value in match.group(1).split()]


@pytest.mark.parametrize("deck, trials", [("benches/slicer.sp", slicer.SLICER_TRIALS),
                                          ("benches/slicer_mid.sp", slicer.MID_TRIALS)])
def test_search_decks_match_their_trial_tables(deck, trials):
    text = (ROOT / deck).read_text()
    phases = deck_vector(text, "phase")
    assert {k: f"ck{int(phase)}" for k, phase in enumerate(phases)} == trials
    for trial, clock in trials.items():
        assert re.search(rf"^xt{trial} {clock} pad_s{trial} ", text, re.M)
    lengths = {len(deck_vector(text, name)) for name in ("jtrial", "jkind", "jmode", "jcn", "jcp", "jpair", "jcount", "jlevel")}
    assert len(lengths) == 1


def test_mid_deck_loads_the_imbalance_trials_latch_outputs():
    text = (ROOT / "benches/slicer_mid.sp").read_text()
    for trial, node in slicer.IMBALANCE_TRIALS.items():
        assert re.search(rf"^c\w+ xt{trial}\.xs\.{node} 0 0\.5f$", text, re.M)
    assert set(slicer.IMBALANCE_TRIALS) <= set(slicer.MID_TRIALS)


def test_sys_deck_holds_the_staircase_nodes():
    deck = (ROOT / "benches/slicer_sys.sp").read_text()
    for clock, pad, ref, q in SYS_STAIRS.values():
        for node in (clock, pad, ref, q):
            assert f"v({node})" in deck


# DECKS ON STAND-INS

STANDINS = Path(__file__).parent / "cases/slicer_standins.spice"


def run_deck(tmp_path, deck, edits=()):
    """A search deck of benches/ on the stand-ins in tmp_path, each (old, new) of edits applied to the deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = (ROOT / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = "\n".join(lines[1:])
    for old, new in edits:
        assert old in body
        body = body.replace(old, new)
    (tmp_path / "deck.sp").write_text("\n".join([lines[0], ".param vdd=1.2", STANDINS.read_text(), body, ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def rc_delay(resistance, rise=40 * PS, capacitance=1e-15):
    """Mid-rail crossing of a linear clock edge through an RC, after the edge's own crossing."""
    t = np.arange(0, 1 * NS, 0.01 * PS)
    clock = np.clip(t / rise, 0, 1)
    tau = resistance * capacitance
    out = np.zeros_like(t)
    for i in range(1, t.size):
        out[i] = out[i - 1] + (clock[i] - out[i - 1]) * (t[i] - t[i - 1]) / tau
    return t[np.argmax(out > 0.5)] - rise / 2


def test_slicer_deck_finds_no_aperture_between_equal_slicers(tmp_path):
    log = run_deck(tmp_path, "benches/slicer.sp")
    figures, errors = slicer_figures(tmp_path / "slicer.txt")
    assert errors == [], log[-2000:]
    assert figures == [("aperture_ps", pytest.approx(0, abs=0.7))]


def test_slicer_deck_shifted_edge_slicer(tmp_path):
    # the edge slicer samples earlier through a shorter delay, and off its own threshold
    edits = [("xs pad ref ck q qb vdd vss edge_slicer", "xs pad ref ck q qb vdd vss edge_slicer r_delay=25k off=3m")]
    trial = (ROOT / "benches/slicer_trial.inc").read_text()
    assert "xs pad ref ck q qb vdd vss edge_slicer" in trial
    (tmp_path / "trial.inc").write_text(trial.replace(*edits[0]))
    log = run_deck(tmp_path, "benches/slicer.sp", [(str(ROOT / "benches/slicer_trial.inc"), str(tmp_path / "trial.inc"))])
    figures, errors = slicer_figures(tmp_path / "slicer.txt")
    assert errors == [], log[-2000:]
    # The stand-ins switch on the simulator's time points, so the shift comes out near, not at,
    # the difference of the two delays.
    expected = (rc_delay(40e3) - rc_delay(25e3)) / PS
    assert [name for name, _ in figures] == ["aperture_ps"]
    assert 0.5 * expected < figures[0][1] < 1.3 * expected


def test_mid_deck_finds_known_offsets_and_decisions(tmp_path):
    edits = [("xs pad ref ck n5 n4 n3 n2 n1 n0 p5 p4 p3 p2 p1 p0 iref q qb vdd vss slicer",
              "xs pad ref ck n5 n4 n3 n2 n1 n0 p5 p4 p3 p2 p1 p0 iref q qb vdd vss slicer off_n=4.3m off_p=-7.9m")]
    trial = (ROOT / "benches/slicer_trial.inc").read_text()
    (tmp_path / "trial.inc").write_text(trial.replace(*edits[0]))
    log = run_deck(tmp_path, "benches/slicer_mid.sp", [(str(ROOT / "benches/slicer_trial.inc"), str(tmp_path / "trial.inc"))])
    figures, errors = mid_figures(tmp_path / "slicer_mid.txt")
    assert errors == [], log[-2000:]
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    assert found["offset_sys_mv"] == pytest.approx([4.3, 7.9], abs=0.15)
    # q follows the decision through 100 kohm into its own 1 fF and the 2 fF of the des4 input stand-in
    assert found["decision_ps"] == pytest.approx([1e5 * 3e-15 * np.log(2) / PS], abs=3)
    assert found["imbalance_errors"] == [0]
