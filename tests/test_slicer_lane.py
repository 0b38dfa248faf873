import sys
from pathlib import Path

import numpy as np
import pytest

from duplex import slicer_lane
from duplex.prbs import prbs7

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import slicer_lane_case as case  # noqa: E402

RUN = CASES / "slicer_lane" / "slicer_lane.txt"


def analyse(path=RUN):
    return slicer_lane.analyse(path, case.VDD, case.START)


# SYNTHETIC RUN

def test_committed_run_matches_its_generator(tmp_path):
    fresh = case.write_run(tmp_path / "slicer_lane.txt")
    assert fresh.read_text() == RUN.read_text()


def test_known_figures():
    figures, _ = analyse()
    assert figures["decisions"] == 20
    assert figures["decisions_low"] == 6
    assert figures["errors"] == 2
    assert figures["errors_low"] == 1
    assert figures["decision_low_ps"] == pytest.approx(700, abs=0.1)
    assert figures["decision_low_median_ps"] == pytest.approx(450, abs=0.1)
    assert figures["decision_other_ps"] == pytest.approx(350, abs=0.1)
    assert figures["decision_other_median_ps"] == pytest.approx(300, abs=0.1)
    assert figures["decision_ps"] == pytest.approx(700, abs=0.1)
    assert figures["far_offset_ps"] == pytest.approx(0, abs=0.1)
    assert figures["own_offset_ps"] == pytest.approx(0, abs=0.1)


def test_kept_wrong_level_and_unsettled_q_are_errors():
    _, rows = analyse()
    wrong = {round(row["instant"] * 1e9, 3): row for row in rows if row["wrong"]}
    kept = wrong[round((case.FIRST + case.WRONG * case.UI) * 1e9, 3)]
    assert kept["bit"] == 1 and kept["delay"] is None and not kept["low"]
    stopped = wrong[round((case.FIRST + case.UNSETTLED * case.UI) * 1e9, 3)]
    assert stopped["bit"] == 0 and stopped["low"]
    assert stopped["delay"] == pytest.approx(case.UNSETTLED_DELAY, abs=0.1e-12)


def test_decision_that_keeps_its_level_has_no_delay():
    _, rows = analyse()
    kept = [row for row in rows if row["delay"] is None and not row["wrong"]]
    assert len(kept) == 9


def test_factor_of_two_in_a_low_decision_is_caught(tmp_path):
    path = case.write_run(tmp_path / "run.txt", slow={7: 2 * case.DELAY_LOW, 9: case.SLOW[9]})
    figures, _ = analyse(path)
    assert figures["decision_low_ps"] == pytest.approx(900, abs=0.1)
    assert figures["decision_other_ps"] == pytest.approx(350, abs=0.1)


def test_worst_is_picked_in_either_order(tmp_path):
    first = case.write_run(tmp_path / "first.txt", slow={4: 0.70e-9, 7: case.DELAY_LOW, 9: 0.35e-9})
    last = case.write_run(tmp_path / "last.txt", slow={4: case.DELAY_LOW, 7: 0.70e-9, 12: 0.35e-9})
    for path in (first, last):
        figures, _ = analyse(path)
        assert figures["decision_low_ps"] == pytest.approx(700, abs=0.1)
        assert figures["decision_other_ps"] == pytest.approx(350, abs=0.1)


def test_misplaced_edges_are_measured_and_refused(tmp_path):
    far = case.write_run(tmp_path / "far.txt", far_shift=25e-12)
    figures, _ = analyse(far)
    assert figures["far_offset_ps"] == pytest.approx(25, abs=0.1)
    with pytest.raises(slicer_lane.BenchError, match="far crossings"):
        slicer_lane.check_placement(figures)

    own = case.write_run(tmp_path / "own.txt", own_shift=-25e-12)
    figures, _ = analyse(own)
    assert figures["own_offset_ps"] == pytest.approx(25, abs=0.1)
    with pytest.raises(slicer_lane.BenchError, match="own edges"):
        slicer_lane.check_placement(figures)


def test_placed_edges_pass():
    figures, _ = analyse()
    slicer_lane.check_placement(figures)


# MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        analyse(tmp_path / "none.txt")


def test_missing_vector_fails(tmp_path):
    path = case.write_run(tmp_path / "run.txt", drop="v(q2)")
    with pytest.raises(ValueError, match="lacks v\\(q2\\)"):
        analyse(path)


def test_garbled_line_fails(tmp_path):
    path = case.write_run(tmp_path / "run.txt", garble=True)
    with pytest.raises(ValueError, match="not a number"):
        analyse(path)


def test_no_decision_fails():
    with pytest.raises(ValueError, match="no decision"):
        slicer_lane.summary([])


# LEVELS AND STIMULUS

PARAMS = {"vdd": 1.2, "hybrid": {"pad_high": 0.975, "ref_high": 0.974, "pad_low": 0.2256, "ref_low": 0.2254},
          "pulse": {"far": [0.0, 0.1, 0.444, 0.2, 0.0]}}


def test_levels_are_the_resting_levels_moved_by_half_the_far_peak():
    pad, ref = slicer_lane.lane_levels(PARAMS, 1.2)
    assert pad[(0, 0)] == pytest.approx(0.2256 - 0.222)
    assert pad[(0, 1)] == pytest.approx(0.2256 + 0.222)
    assert pad[(1, 0)] == pytest.approx(0.975 - 0.222)
    assert pad[(1, 1)] == pytest.approx(0.975 + 0.222)
    assert ref == {0: 0.2254, 1: 0.974}
    # far 0 below ref and far 1 above, at both own levels
    for own in (0, 1):
        assert pad[(own, 0)] < ref[own] < pad[(own, 1)]


def test_levels_of_another_supply_are_refused():
    with pytest.raises(slicer_lane.BenchError, match="1.2 V"):
        slicer_lane.lane_levels(PARAMS, 1.14)


def test_instants_from_phases_are_a_ui_apart_in_order():
    phases = {0: 1.8e-9, 1: 2.6e-9, 2: 0.2e-9, 3: 1.0e-9}
    instants = slicer_lane.instants_from_phases(phases, 12e-9, 20e-9)
    times = np.array([s for _, s in instants])
    assert np.allclose(np.diff(times), 0.8e-9)
    # 12 ns is 2.4 ns into a word, so ck1r's 2.6 ns comes first
    assert [k for k, _ in instants[:4]] == [1, 2, 3, 0]
    assert times[0] == pytest.approx(12.2e-9)


def test_stimulus_places_far_and_own_edges():
    pad, ref = slicer_lane.lane_levels(PARAMS, 1.2)
    instants = [(n % 4, 10e-9 + n * 0.8e-9) for n in range(6)]
    own = np.array([0, 0, 1, 1, 0, 0])
    far = np.array([0, 1, 1, 0, 0, 1])
    text = slicer_lane.stimulus(instants, own, far, pad, ref, 1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    values = lines["vpad"].split("pwl(")[1].rstrip(")").split()
    t = np.array([float(x.rstrip("p")) * 1e-12 for x in values[0::2]])
    y = np.array([float(x) for x in values[1::2]])
    # first far edge: 0 to 1 centred UI/2 before instant 1, less the pad's RC delay
    centre = 10.8e-9 - 0.4e-9 - slicer_lane.PAD_DELAY
    assert np.interp(centre, t, y) == pytest.approx(0.5 * (pad[(0, 0)] + pad[(0, 1)]), abs=1e-3)
    # own edge at instant 2 moves pad by the own step with the far bit at 1
    centre = 11.6e-9 - slicer_lane.PAD_DELAY
    assert np.interp(centre, t, y) == pytest.approx(0.5 * (pad[(0, 1)] + pad[(1, 1)]), abs=1e-3)
    assert "vref" in lines and "vfclk" in lines


def test_every_slicer_sees_the_pad_reach_ground_from_every_state():
    own, far = prbs7(slicer_lane.BITS, slicer_lane.SEED_OWN), prbs7(slicer_lane.BITS, slicer_lane.SEED_FAR)
    for first in range(4):
        counts = slicer_lane.entries(own, far, [(first + n) % 4 for n in range(slicer_lane.BITS)])
        for k in range(4):
            for state in ((0, 1), (1, 0), (1, 1)):
                assert counts.get((k, state), 0) >= slicer_lane.ENTRIES


def test_phases_must_be_a_ui_apart():
    t = np.linspace(0, 20e-9, 20001)
    v = {}
    for k, shift in enumerate([0, 0.8e-9, 1.6e-9, 2.3e-9]):
        v[f"v(ck{k}r)"] = 0.6 + 0.6 * (np.sin(2 * np.pi * (t - shift - 0.1e-9) / 3.2e-9))
    with pytest.raises(slicer_lane.BenchError, match="apart"):
        slicer_lane.phases(t, v, 1.2, 4e-9)
