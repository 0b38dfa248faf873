from pathlib import Path

import numpy as np
import pytest

from duplex import lane, model
from duplex.prbs import prbs7

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "model_synthetic_tt.json"


# GRID BITS

def plan_with_far_grid(far_t0=0.3e-9, active=True):
    return lane.Plan(own_bits=np.zeros(40, dtype=np.uint8), far_t0=far_t0, far_active=active)


def test_grid_bits_reads_the_slot_whose_edge_is_nearest():
    plan = plan_with_far_grid()
    first = plan.first_slot(plan.far_t0)
    bits = prbs7(plan.slots(plan.far_t0) - first, lane.SEED_FAR)
    edge = lane.FAR_EDGE
    # an instant 10 ps after the 50 % point of slot first + 5
    instant = plan.far_t0 + (first + 5) * lane.UI + edge / 2 + 10e-12
    got = lane.grid_bits(plan, plan.far_t0, lane.SEED_FAR, True, 0.0, [instant], edge)
    assert got[0] == bits[5]


def test_grid_bits_follows_the_flight_time():
    plan = plan_with_far_grid()
    first = plan.first_slot(plan.far_t0)
    bits = prbs7(plan.slots(plan.far_t0) - first, lane.SEED_FAR)
    flight = 2 * lane.UI
    instant = plan.far_t0 + (first + 7) * lane.UI + lane.FAR_EDGE / 2 + flight
    got = lane.grid_bits(plan, plan.far_t0, lane.SEED_FAR, True, flight, [instant], lane.FAR_EDGE)
    assert got[0] == bits[7]
    assert bits[7] != bits[5] or bits[7] != bits[9]


def test_grid_bits_quiet_before_the_data_and_when_idle():
    plan = plan_with_far_grid()
    before = plan.far_t0 + lane.FAR_EDGE / 2
    assert lane.grid_bits(plan, plan.far_t0, lane.SEED_FAR, True, 0.0, [before], lane.FAR_EDGE)[0] == 0.5
    idle = plan_with_far_grid(active=False)
    late = idle.far_t0 + (idle.first_slot(idle.far_t0) + 3) * lane.UI
    assert lane.grid_bits(idle, idle.far_t0, lane.SEED_FAR, False, 0.0, [late], lane.FAR_EDGE)[0] == 0.5


# MODEL AGREEMENT

def patterns(count=200, seed=3, start=12):
    rng = np.random.default_rng(seed)
    bits = lambda: rng.integers(0, 2, count).astype(float)
    return {"own": bits(), "far": bits(), "next1": bits(), "next2": bits(), "fext1": bits(), "fext2": bits(),
            "phase_ps": 400.0, "own_offset_ps": 0.0, "first_slicer": 1, "history": start, "eye_from": start}


def sampled_levels(corner, found):
    """The model's level at each compared bit, that bit's far value and the slicer that takes it."""
    superposed = corner.eye_height(found["own"], found["far"], found["next1"], found["next2"], found["fext1"],
                                   found["fext2"], phase_ps=found["phase_ps"], first_slicer=found["first_slicer"])
    start = found["eye_from"]
    levels = np.asarray(superposed.levels)[start:]
    far = found["far"][start:]
    slicer = (found["first_slicer"] + start + np.arange(levels.size)) % 4
    return levels, far, slicer


def eye_by_hand(corner, found):
    levels, far, slicer = sampled_levels(corner, found)
    lows = [levels[(slicer == k) & (far == 1)].min() - levels[(slicer == k) & (far == 0)].max() for k in range(4)]
    return min(lows)


def test_model_agreement_is_zero_against_its_own_eye():
    corner = model.Corner.load(SYNTHETIC)
    found = patterns()
    expected = eye_by_hand(corner, found)
    model_eye, error = lane.model_agreement(SYNTHETIC, found, expected)
    assert model_eye == pytest.approx(expected, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-6)


def test_model_agreement_catches_a_lane_eye_twice_as_large():
    corner = model.Corner.load(SYNTHETIC)
    found = patterns()
    expected = eye_by_hand(corner, found)
    _, error = lane.model_agreement(SYNTHETIC, found, 2 * expected)
    assert error == pytest.approx(50.0, abs=1e-6)
    _, error = lane.model_agreement(SYNTHETIC, found, 0.5 * expected)
    assert error == pytest.approx(100.0, abs=1e-6)


def test_model_agreement_leaves_the_history_out_of_the_eye():
    found = patterns()
    # history bits flipped on the far side change no eye bit and only the first ISI terms
    skewed = dict(found)
    skewed["far"] = found["far"].copy()
    skewed["far"][:found["eye_from"]] = 1 - skewed["far"][:found["eye_from"]]
    a, _ = lane.model_agreement(SYNTHETIC, found, 0.3)
    b, _ = lane.model_agreement(SYNTHETIC, skewed, 0.3)
    assert abs(a - b) < 0.05


def test_model_agreement_refuses_a_closed_lane_eye_and_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        lane.model_agreement(SYNTHETIC, patterns(), 0.0)
    with pytest.raises(model.ParameterError):
        lane.model_agreement(tmp_path / "none.json", patterns(), 0.3)


def test_model_agreement_pools_the_parts_by_slicer():
    corner = model.Corner.load(SYNTHETIC)
    parts = [patterns(seed=3), patterns(seed=4, start=15)]
    parts[1]["first_slicer"] = 2
    ones, zeros = [[] for _ in range(4)], [[] for _ in range(4)]
    for found in parts:
        levels, far, slicer = sampled_levels(corner, found)
        for k in range(4):
            ones[k] += list(levels[(slicer == k) & (far == 1)])
            zeros[k] += list(levels[(slicer == k) & (far == 0)])
    expected = min(min(ones[k]) - max(zeros[k]) for k in range(4))
    pooled, _ = lane.model_agreement(SYNTHETIC, parts, 0.3)
    assert pooled == pytest.approx(expected, rel=1e-9)
    # no part alone gives the pooled eye here, so neither the first nor the last part is enough
    alone = [lane.model_agreement(SYNTHETIC, found, 0.3)[0] for found in parts]
    assert all(eye > pooled + 1e-6 for eye in alone)
    assert lane.model_agreement(SYNTHETIC, [parts[0], parts[0]], 0.3)[0] == pytest.approx(alone[0], rel=1e-12)


def test_model_agreement_refuses_no_parts():
    with pytest.raises(ValueError):
        lane.model_agreement(SYNTHETIC, [], 0.3)


def test_grid_history_never_starts_at_time_zero():
    later = lane.Plan(own_bits=np.zeros(40, dtype=np.uint8), far_t0=0.0, ck0_tx=0.0, offset=64, far_active=True)
    first = later.first_slot(0.0)
    assert first == 12
    sequence = lane.grid_sequence(later, 0.0, lane.SEED_FAR, True)
    assert sequence[0] < 0 and np.all(sequence[1:] >= 0)
    assert sequence[first] == prbs7(65, lane.SEED_FAR)[64]
