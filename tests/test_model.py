import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duplex import bathtub, channel, eye, pulse
from duplex.model import Corner, ParameterError, VoteFitError, compare_with_lane, model_error_pct
from duplex.prbs import prbs7

from test_channel import run_ngspice, terminated

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "model_synthetic_tt.json"
NETLIST = ROOT / "spice" / "channel.spice"
UI = 800.0


# PARAMETERS FOR KNOWN ANSWERS

def steps(*levels, dt=10.0, ui=UI, tail=4):
    """A record that holds each level for one UI, then zero for tail UIs."""
    per_ui = int(ui / dt)
    return [float(v) for v in np.repeat(list(levels) + [0.0] * tail, per_ui)]


def params(**changes):
    """Every key present; quiet pulses, straight trims, linear tables."""
    codes = np.arange(64)
    legs = list(440.0 - 80.0 * np.arange(32) / 31)
    data = {
        "corner": "tt", "vdd": 1.2, "temp": 25, "ui_ps": UI,
        "pulse": {"dt_ps": 10.0, **{name: steps(0.0) for name in eye.SOURCES},
                  "own_start_ps": 0.0, "far_start_ps": 0.0},
        "hybrid": {"diff_high": 0.003, "diff_low": 0.003, "pad_high": 0.97, "ref_high": 0.967,
                   "pad_low": 0.23, "ref_low": 0.227},
        "slicers": {"threshold_n": [list(0.003 + 0.002 * (codes - 32)) for _ in range(4)],
                    "threshold_p": [list(0.003 + 0.0021 * (codes - 32)) for _ in range(4)],
                    "offset_sigma_n": 0.0, "offset_sigma_p": 0.0, "noise_rms": 0.001},
        "zq": {"p_ohm": legs, "n_ohm": legs, "t_ohm": legs, "target_p": 400.0, "target_n": 400.0,
               "target_t": 400.0, "cmp_offset_v": 0.0, "cmp_sigma_v": 0.0},
        "slice_ohm": {"up_low": legs, "up_high": legs, "down_low": legs, "down_high": legs},
        "clock": {"main_ps": list(200.0 + 10.0 * codes), "copy_ps": list(220.0 + 10.0 * codes),
                  "drift_main_ps": None, "drift_copy_ps": None,
                  "jitter_rms_ps": 3.0, "dcd_ps": 0.0, "phase_error_ps": 0.0},
        "timing": {"tx_rise_fall_ps": 0.0, "pipeline_qclk": 10, "aperture_ps": 0.0},
    }
    for path, value in changes.items():
        node = data
        *parents, leaf = path.split("__")
        for key in parents:
            node = node[key]
        node[leaf] = value
    return data


def trapezoid(dt=10.0, length=6400.0):
    """Unit pulse with 100 ps linear edges, 50 % points at 100 and 900 ps."""
    t = np.arange(0.0, length, dt)
    return np.interp(t, [0, 50, 150, 850, 950, length], [0, 0, 1, 1, 0, 0])


def bits(count, seed):
    return prbs7(count, seed).astype(float)


# CHANNEL PULSE AGAINST THE LADDER'S S

def test_channel_pulse_from_s_matches_ngspice_transient(tmp_path):
    """The inverse FFT of the Python ladder's S against a transient of spice/channel.spice.

    A 1.2 V source behind 50 ohm sends a one-UI pulse with 100 ps edges, once at the far
    end (b0) and once at a near-end neighbour (a1), every other port in 50 ohm. At every
    5 ps the near pad (a0) must agree within 0.5 % of the far pulse's peak, and the
    crosstalk within 2 % of its own peak.
    """
    dt, count, edge, launch = 5e-12, 1600, 100e-12, 200e-12
    ui = UI * 1e-12
    source = f"pulse(0 1.2 {launch} {edge} {edge} {ui - edge} 1)"
    deck = "\n".join([
        "channel pulse against the model's FFT",
        f".include {NETLIST}",
        terminated("f", "b0", source=source),
        terminated("n", "a1", source=source),
        ".control",
        f"tran 1p {count * dt} 0 1p",
        "wrdata tran.txt v(a0f) v(a0n)",
        ".endc",
        ".end",
    ])
    table = run_ngspice(tmp_path, deck, ["tran"])["tran"]
    time = np.arange(count) * dt
    far = np.interp(time, table[:, 0], table[:, 1])
    near = np.interp(time, table[:, 2], table[:, 3])

    predicted = pulse.channel_pulses(1.2, ui, dt, count, edge, launch)
    peak = far.max()
    assert 0.40 < peak < 0.47
    assert np.max(np.abs(far - predicted["far"])) < 0.005 * peak
    assert 0.01 < np.max(np.abs(near)) < 0.03
    assert np.max(np.abs(near - predicted["next1"])) < 0.02 * np.max(np.abs(near))

    # the step level from S at DC, which places far_start
    assert pulse.step_level("far", 1.2) == pytest.approx(0.6 * 100 / 132, rel=1e-6)


def test_first_crossing_interpolates():
    assert pulse.first_crossing([0.0, 0.1, 0.3, 0.5], 10.0, 0.2) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        pulse.first_crossing([0.0, 0.1], 10.0, 0.2)


# CURSORS AND SUPERPOSITION

def test_cursors_fall_one_ui_apart_from_the_start():
    record = steps(0.4, 0.1, -0.03)
    m, h = eye.cursors(record, 10.0, 400.0, UI)
    assert list(m) == [0, 1, 2, 3, 4, 5, 6]
    assert h[:4] == pytest.approx([0.4, 0.1, -0.03, 0.0])

    # an instant a UI into the record sees the bit before it as a pre-cursor
    m, h = eye.cursors(record, 10.0, 1200.0, UI)
    assert m[0] == -1 and h[0] == pytest.approx(0.4)


def two_tap(post):
    return Corner(params(pulse__far=steps(0.4, post)))


def test_superposition_two_tap_worst_pattern():
    far = bits(1016, 0x35)
    quiet = np.full(far.size, 0.5)
    low = np.zeros(far.size)
    for post in (0.1, -0.1):
        result = two_tap(post).eye_height(low, far, quiet, quiet, quiet, quiet)
        assert result.height == pytest.approx(0.4 - 0.1, abs=1e-9)

    # levels of a 1 after a 0: half a main cursor up, half a post cursor by its sign
    far = np.array([0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 1], dtype=float)
    quiet, low = np.full(16, 0.5), np.zeros(16)
    plus = two_tap(0.1).eye_height(low, far, quiet, quiet, quiet, quiet).levels
    minus = two_tap(-0.1).eye_height(low, far, quiet, quiet, quiet, quiet).levels
    assert plus[2] == pytest.approx(0.003 + 0.2 - 0.05)
    assert minus[2] == pytest.approx(0.003 + 0.2 + 0.05)
    assert plus[3] == pytest.approx(0.003 + 0.2 + 0.05)


def test_superposition_own_echo_and_neighbours_close_the_eye():
    data = params(pulse__far=steps(0.4), pulse__own=steps(0.02), pulse__next1=steps(-0.01),
                  pulse__fext2=steps(0.006))
    corner = Corner(data)
    far, own, near, far_end = bits(1016, 0x35), bits(1016, 0x11), bits(1016, 0x4C), bits(1016, 0x26)
    quiet = np.full(far.size, 0.5)
    result = corner.eye_height(own, far, near, quiet, quiet, far_end)
    assert result.height == pytest.approx(0.4 - 0.02 - 0.01 - 0.006, abs=1e-9)

    # own driver low throughout: the baseline is the hybrid's low level
    alone = corner.eye_height(np.zeros(far.size), far, quiet, quiet, quiet, quiet)
    assert alone.height == pytest.approx(0.4, abs=1e-9)
    assert np.min(alone.levels) == pytest.approx(0.003 - 0.2)


def test_superposition_picks_the_worst_slicer_in_both_orders():
    # slicer 1 alone sees a 0 after a 1 and a 1 after a 0
    far = np.tile([1.0, 0.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0], 16)
    quiet, low = np.full(far.size, 0.5), np.zeros(far.size)
    corner = two_tap(0.1)
    result = corner.eye_height(low, far, quiet, quiet, quiet, quiet)
    assert result.heights == pytest.approx([0.5, 0.3, 0.5, 0.5])
    assert (result.slicer, result.height) == (1, pytest.approx(0.3))

    shifted = corner.eye_height(low, far, quiet, quiet, quiet, quiet, first_slicer=2)
    assert shifted.heights == pytest.approx([0.5, 0.5, 0.5, 0.3])
    assert shifted.slicer == 3


def test_superposition_sampling_phase():
    # the far pulse is 0.4 for the first half of the UI and 0.2 for the second
    record = [0.4] * 40 + [0.2] * 40 + [0.0] * 320
    corner = Corner(params(pulse__far=record))
    far = bits(508, 0x35)
    quiet, low = np.full(far.size, 0.5), np.zeros(far.size)
    assert corner.eye_height(low, far, quiet, quiet, quiet, quiet, phase_ps=200.0).height == pytest.approx(0.4)
    assert corner.eye_height(low, far, quiet, quiet, quiet, quiet, phase_ps=600.0).height == pytest.approx(0.2)


def test_superposition_own_edges_off_the_instants():
    # own pulse 0.02 in its first half UI and 0.01 in its second
    data = params(pulse__far=steps(0.4), pulse__own=[0.02] * 40 + [0.01] * 40 + [0.0] * 320)
    corner = Corner(data)
    far, own = bits(1016, 0x35), bits(1016, 0x11)
    quiet = np.full(far.size, 0.5)
    assert corner.eye_height(own, far, quiet, quiet, quiet, quiet).height == pytest.approx(0.38)

    # an own edge 200 ps after the instant leaves the previous bit's second half under it
    late = corner.eye_height(own, far, quiet, quiet, quiet, quiet, own_offset_ps=200.0)
    assert late.height == pytest.approx(0.39)
    early = corner.eye_height(own, far, quiet, quiet, quiet, quiet, own_offset_ps=-200.0)
    assert early.height == pytest.approx(0.38)


def test_near_end_neighbours_start_on_their_own_boundary():
    record = [0.02] * 40 + [0.01] * 40 + [0.0] * 320
    far, near = bits(1016, 0x35), bits(1016, 0x4C)
    quiet, low = np.full(far.size, 0.5), np.zeros(far.size)
    for start, closure in ((None, 0.02), (400.0, 0.01)):
        data = params(pulse__far=steps(0.4), pulse__next2=record, pulse__own_start_ps=400.0)
        if start is not None:
            data["pulse"]["next_start_ps"] = start
        corner = Corner(data)
        assert corner.eye_height(low, far, quiet, near, quiet, quiet).height == pytest.approx(0.4 - closure)
    data["pulse"]["next_start_ps"] = "late"
    with pytest.raises(ParameterError):
        Corner(data)


def test_superposition_rejects_bad_streams():
    corner = two_tap(0.1)
    far = bits(64, 0x35)
    quiet = np.full(64, 0.5)
    with pytest.raises(ValueError):
        corner.eye_height(quiet[:63], far, quiet, quiet, quiet, quiet)
    with pytest.raises(ValueError):
        corner.eye_height(np.full(64, 2.0), far, quiet, quiet, quiet, quiet)
    with pytest.raises(ValueError):
        corner.eye_height(quiet, np.ones(64), quiet, quiet, quiet, quiet)


def test_model_error_pct():
    assert model_error_pct(0.36, 0.40) == pytest.approx(10.0)
    assert model_error_pct(0.44, 0.40) == pytest.approx(10.0)
    assert model_error_pct(0.20, 0.40) == pytest.approx(50.0)
    for bad in ((0.3, 0.0), (0.3, -0.1), (math.nan, 0.4)):
        with pytest.raises(ValueError):
            model_error_pct(*bad)

    far = bits(1016, 0x35)
    quiet, low = np.full(far.size, 0.5), np.zeros(far.size)
    model_eye, error = compare_with_lane(two_tap(0.1), 0.25, low, far, quiet, quiet, quiet, quiet)
    assert model_eye == pytest.approx(0.3) and error == pytest.approx(20.0)


# PEAK DISTORTION

def responses(**cursors_by_source):
    out = {name: (np.array([0]), np.array([0.0])) for name in eye.SOURCES}
    for name, values in cursors_by_source.items():
        out[name] = (np.arange(len(values)), np.array(values, dtype=float))
    return out


def test_echo_peak_known_answer():
    own = (np.arange(4), np.array([0.012, 0.006, -0.004, 0.002]))
    assert eye.echo_peak(*own, static_step=0.016) == pytest.approx(0.014)

    # the static levels that the trims see, not the pulse's sum, are the reference
    assert eye.echo_peak(*own, static_step=0.019) == pytest.approx(0.017)
    assert eye.echo_peak(*own, static_step=0.013) == pytest.approx(0.014)
    own_other_way = (np.arange(4), np.array([0.002, 0.006, -0.004, 0.012]))
    assert eye.echo_peak(*own_other_way, static_step=0.016) == pytest.approx(0.018)


def test_pda_known_worst_eye():
    worst = eye.peak_distortion(
        responses(far=[0.4, 0.1, -0.03], own=[0.012, 0.006, -0.004, 0.002], next1=[0.004, -0.006],
                  next2=[0.006], fext1=[0.003], fext2=[-0.001]),
        static_step=0.016, offset=0.002, slice_mode=0.001)
    assert worst.main == pytest.approx(0.4)
    assert worst.isi == pytest.approx(0.13)
    assert worst.echo == pytest.approx(0.028)
    assert worst.next == pytest.approx(0.016)
    assert worst.fext == pytest.approx(0.004)
    assert worst.eye == pytest.approx(0.4 - 0.13 - 0.028 - 0.016 - 0.004 - 0.004 - 0.002)


def test_pda_of_a_corner_at_its_phase():
    data = params(pulse__far=steps(0.1, 0.4, 0.05), pulse__far_start_ps=800.0,
                  pulse__own=steps(0.0, 0.01), pulse__own_start_ps=800.0)
    worst = Corner(data).pda(offset=0.0)
    assert worst.main == pytest.approx(0.4)
    assert worst.isi == pytest.approx(0.15)
    assert worst.echo == pytest.approx(2 * 0.01)
    assert worst.slice_mode == 0.0


@pytest.mark.parametrize("first, second", [(0.0009, -0.0006), (0.0006, -0.0009)])
def test_pda_offset_after_trim_picks_the_worst_pair_in_both_orders(first, second):
    data = params()
    for slicer, pair, shift in ((0, "n", first), (3, "p", second)):
        table = data["slicers"][f"threshold_{pair}"]
        table[slicer] = list(np.array(table[slicer]) + shift)
    corner = Corner(data)
    assert corner.trained_trim(0, 0, "n") == 32 and corner.trained_trim(5, 3, "p") == 32
    assert corner.trim_residue(0, 0, "n", 32) == pytest.approx(first)
    assert corner.trim_residue(0, 3, "p", 32) == pytest.approx(second)
    assert corner.offset_after_trim() == pytest.approx(0.0009)
    assert corner.pda().offset == pytest.approx(0.0018)


def test_slice_mode_shift():
    legs = np.array(params()["slice_ohm"]["up_low"])
    corner = Corner(params(slice_ohm__up_high=list(legs + 8.0)))
    assert corner.slice_mode_v() == pytest.approx(1.2 * 82 / 132 ** 2 * 1.0)
    corner = Corner(params(slice_ohm__down_high=list(legs - 16.0)))
    assert corner.slice_mode_v() == pytest.approx(1.2 * 82 / 132 ** 2 * 2.0)


# TIMING BATHTUB

def test_bathtub_gaussian_crossing():
    sigma = math.sqrt(2) * 3.0
    budget = bathtub.Budget(ui=UI, random_rms=sigma, left_ddj=0.0, right_ddj=0.0)
    left, right = budget.margins()
    assert bathtub.Q == pytest.approx(7.034, abs=1e-3)
    assert left == pytest.approx(400 - 7.034 * sigma, abs=0.05)
    assert right == pytest.approx(left)
    assert budget.ber(-left) == pytest.approx(1e-12, rel=0.01)
    assert budget.ber(right) == pytest.approx(1e-12, rel=0.01)
    assert budget.ber(0.0) < 1e-100


def test_bathtub_sides_in_both_orders():
    items = {"wire skew": 15.0, "aperture": 10.0}
    one = bathtub.Budget(ui=UI, random_rms=0.0, left_ddj=30.0, right_ddj=10.0, items=items)
    other = bathtub.Budget(ui=UI, random_rms=0.0, left_ddj=10.0, right_ddj=30.0, items=items)
    assert one.margins() == pytest.approx((345.0, 365.0))
    assert other.margins() == pytest.approx((365.0, 345.0))


def test_corner_timing_budget():
    corner = Corner(params(pulse__far=list(0.4 * trapezoid()), pulse__far_start_ps=100.0,
                           clock__dcd_ps=16.0, clock__phase_error_ps=10.0,
                           timing__tx_rise_fall_ps=8.0, timing__aperture_ps=10.0))
    # main + copy = 420 + 20 code reaches one UI at code 19, so the search ends at 18
    assert corner.trained_delay() == 18
    budget = corner.timing_budget()
    assert budget.items["copy mismatch"] == pytest.approx(10.0)
    assert budget.items["tracking dither"] == pytest.approx(10.0)
    assert budget.items["wire skew"] == pytest.approx(15.0)
    assert budget.random_rms == pytest.approx(math.sqrt(2) * 3.0)

    # a clean pulse has its worst-case edges on the bit boundaries
    assert budget.left_ddj == pytest.approx(0.0, abs=0.1)
    assert budget.right_ddj == pytest.approx(0.0, abs=0.1)
    left, right = budget.margins()
    expected = 400 - 15 - 10 - 10 - 8 - 16 - 10 - 10 - 7.034 * math.sqrt(2) * 3
    assert left == pytest.approx(expected, abs=0.2)
    assert right == pytest.approx(expected, abs=0.2)


def test_ddj_edges_in_both_orders():
    phases = np.arange(0.0, 801.0)
    tent = np.minimum(phases - 20.0, 750.0 - phases)
    assert eye.edges_inside(phases, tent, UI) == pytest.approx((20.0, 50.0))
    tent = np.minimum(phases - 50.0, 780.0 - phases)
    assert eye.edges_inside(phases, tent, UI) == pytest.approx((50.0, 20.0))
    assert eye.edges_inside(phases, -np.ones(801), UI) == (400.0, 400.0)


def test_ddj_of_post_and_pre_cursors():
    # a post cursor c on a main A moves the worst-case left edge in by 50 c / A ps
    # with 100 ps edges, and a pre cursor the right edge
    pulse_shape = trapezoid()
    delayed = np.concatenate([np.zeros(80), pulse_shape[:-80]])
    post = Corner(params(pulse__far=list(0.4 * pulse_shape + 0.1 * delayed), pulse__far_start_ps=100.0))
    pre = Corner(params(pulse__far=list(0.1 * pulse_shape + 0.4 * delayed), pulse__far_start_ps=900.0))
    assert post.ddj_ps() == pytest.approx((12.5, 0.0), abs=0.1)
    assert pre.ddj_ps() == pytest.approx((0.0, 12.5), abs=0.1)


# RESPONSES FOR THE LOGIC

def test_zq_comparator():
    corner = Corner(params())
    resistance = np.array(params()["zq"]["p_ohm"])
    for code in range(32):
        assert corner.zq_strong("p", code) == bool(resistance[code] < 400.0)
        assert corner.zq_strong("t", code) == bool(resistance[code] < 400.0)
        assert corner.zq_strong("n", code) == bool(resistance[code] < resistance[np.argmin(abs(resistance - 400))])
    assert all(corner.zq_strong("p", code, r_ext=math.inf) for code in range(32))
    assert all(corner.zq_strong("p", code, r_ext=1200.0) for code in range(32))
    assert not any(corner.zq_strong(leg, code, iref=0.0) for leg in "pnt" for code in range(32))

    # the pull-down follows the pull-up to its end stop
    assert corner.zq_strong("n", 0, r_ext=1200.0) is False
    assert corner.zq_strong("n", 1, r_ext=1200.0) is True
    with pytest.raises(ValueError):
        corner.zq_strong("x", 3)
    with pytest.raises(ValueError):
        corner.zq_strong("p", 32)


def test_zq_comparator_offset_moves_the_trip():
    # an offset of +vdd/2 * 0.05 asks for about 10 % less resistance before strong
    corner = Corner(params(zq__cmp_offset_v=0.6 * 0.05))
    resistance = np.array(params()["zq"]["p_ohm"])
    trip = 400.0 * (0.6 - 0.03) / (0.6 + 0.03)
    for code in range(32):
        assert corner.zq_strong("p", code) == bool(resistance[code] < trip)


def test_slicer_probability():
    data = params(slicers__offset_sigma_n=0.006, slicers__offset_sigma_p=0.008)
    corner = Corner(data)
    for pair, level in (("n", 0.003), ("p", 0.003)):
        offset = corner.slicer_offset(2, 1, pair)
        threshold = data["slicers"][f"threshold_{pair}"][1][40] + offset
        expected = 0.5 * math.erfc((threshold - level) / 0.001 / math.sqrt(2))
        assert corner.slicer_probability(2, 1, pair, 40, None) == pytest.approx(expected, abs=1e-12)
        probabilities = [corner.slicer_probability(2, 1, pair, code, None) for code in range(64)]
        assert probabilities[0] > 0.999 and probabilities[-1] < 0.001
        assert np.all(np.diff(probabilities) <= 0)
        code = corner.trained_trim(2, 1, pair)
        assert 0.1 < probabilities[code] < 0.9

    # fixed seeds: a second load gives the same offsets and the wires differ
    again = Corner(data)
    assert again.slicer_offset(2, 1, "n") == corner.slicer_offset(2, 1, "n")
    assert corner.slicer_offset(3, 1, "n") != corner.slicer_offset(2, 1, "n")
    offsets = [corner.slicer_offset(w, k, "p") for w in range(8) for k in range(4)]
    assert 0.004 < np.std(offsets) < 0.012
    with pytest.raises(ValueError):
        corner.slicer_probability(8, 0, "n", 32, None)
    with pytest.raises(ValueError):
        corner.slicer_probability(0, 0, "q", 32, None)


def test_clock_path_and_edge_votes():
    codes = np.arange(64)
    corner = Corner(params(clock__drift_main_ps=list(300.0 + 10.0 * codes),
                           clock__drift_copy_ps=list(320.0 + 10.0 * codes)))
    assert corner.d_clk_ps(19) == pytest.approx(390.0)
    assert corner.copy_ps(19) == pytest.approx(410.0)
    assert corner.d_clk_ps(19, drift=0.5) == pytest.approx(440.0)
    assert corner.copy_ps(19, drift=1.0) == pytest.approx(510.0)
    assert corner.edge_late_probability(19) == pytest.approx(0.5)
    assert corner.edge_late_probability(18) < 1e-3 and corner.edge_late_probability(20) > 0.999
    assert corner.edge_late_probability(9, drift=1.0) == pytest.approx(0.5)
    assert corner.trained_delay(drift=1.0) == 8

    # two UI at code 59, where the pad falls again
    assert corner.edge_late_probability(59) == pytest.approx(0.5)
    assert corner.edge_late_probability(58) > 0.999 and corner.edge_late_probability(60) < 1e-3
    assert corner.edge_late_probability(49, drift=1.0) == pytest.approx(0.5)
    assert corner.edge_late_probability(48, drift=1.0) > 0.999

    # one sigma of the two clocks' jitter
    sigma = math.sqrt(2) * 3.0
    shifted = Corner(params(clock__copy_ps=list(220.0 + 10.0 * codes + sigma)))
    assert shifted.edge_late_probability(19) == pytest.approx(0.8413, abs=1e-4)

    plain = Corner(params())
    assert plain.d_clk_ps(5, drift=1.0) == plain.d_clk_ps(5)
    for bad in ((64, 0.0), (5, 1.5), (-1, 0.0)):
        with pytest.raises(ValueError):
            plain.d_clk_ps(*bad)


# MEASURED EDGE VOTES
# main + copy = 425 + 20 code: one UI lies between codes 18 and 19 and two UI between 58 and 59,
# so a slicer that decides 5 ps after the edge clock votes high from 19 to 58.

def measured(votes, code, main=200.0, copy=225.0, jitter=0.0, **changes):
    codes = np.arange(64)
    given = {"clock__main_ps": list(main + 10.0 * codes), "clock__copy_ps": list(copy + 10.0 * codes),
             "clock__votes": [int(level) for level in votes], "clock__search_code": code,
             "clock__jitter_rms_ps": jitter}
    return params(**{**given, **changes})


def runs(*pairs):
    return [level for level, count in pairs for _ in range(count)]


EARLY_FIRST = runs((0, 19), (1, 40), (0, 5))


def probabilities(corner, drift=0.0):
    return np.array([corner.edge_late_probability(code, drift) for code in range(64)])


@pytest.mark.parametrize("votes, code, shift", [
    (EARLY_FIRST, 18, 0.0),
    # code 0 already late: main + copy = 825 + 20 code passes two UI between codes 38 and 39
    (runs((1, 39), (0, 25)), 38, 200.0),
])
def test_measured_votes_hold_at_every_code_without_jitter(votes, code, shift):
    corner = Corner(measured(votes, code, main=200.0 + shift, copy=225.0 + shift))
    offset = 5.0
    assert corner.edge_votes.offset == pytest.approx(offset, abs=0.05)
    assert corner.edge_votes.worst == 0.0
    assert probabilities(corner).tolist() == votes
    assert corner.trained_delay() == code
    assert "clock.votes" not in corner.assumed


def test_jitter_spreads_each_measured_change():
    corner = Corner(measured(EARLY_FIRST, 18, jitter=3.0))
    sigma = math.sqrt(2) * 3.0
    late = probabilities(corner)
    # each change sits midway between its codes, 10 ps from either
    assert late[19] == pytest.approx(0.5 * math.erfc(-10.0 / sigma / math.sqrt(2)), abs=1e-9)
    assert late[18] == pytest.approx(1 - late[19], abs=1e-9)
    assert late[58] == pytest.approx(late[19], abs=1e-9) and late[59] == pytest.approx(late[18], abs=1e-9)
    assert late[19] == pytest.approx(0.9908, abs=1e-4)
    assert np.all(late[:17] < 1e-9) and np.all(late[21:57] > 1 - 1e-9) and np.all(late[61:] < 1e-9)


def test_wrap_table_keeps_the_search_code():
    # late from code 0, past two UI from code 35: the search ends on the wrap
    votes = runs((1, 35), (0, 29))
    corner = Corner(measured(votes, 34, main=400.0, copy=505.0, jitter=3.0))
    assert corner.trained_delay() == 34
    assert corner.edge_late_probability(34) == pytest.approx(0.9908, abs=1e-4)
    assert corner.edge_late_probability(35) == pytest.approx(0.0092, abs=1e-4)
    assert corner.edge_late_probability(0) == 1.0 and corner.edge_late_probability(63) == 0.0
    assert corner.d_clk_ps(corner.trained_delay()) == pytest.approx(740.0)


def test_rising_and_falling_offsets_apart():
    # the falling pad decided 80 ps earlier than the rising one: the change to early comes at 54/55
    votes = runs((0, 19), (1, 36), (0, 9))
    corner = Corner(measured(votes, 18))
    assert corner.edge_votes.offset == pytest.approx(5.0, abs=0.05)
    assert corner.edge_votes.falling_offset == pytest.approx(85.0, abs=0.05)
    assert corner.edge_votes.worst == 0.0
    assert probabilities(corner).tolist() == votes


def test_a_table_that_no_offset_reproduces_is_refused():
    # a late vote alone among early codes, 180 ps short of one UI
    with pytest.raises(VoteFitError, match="no sampling offset"):
        Corner(measured(runs((0, 10), (1, 1), (0, 8), (1, 40), (0, 5)), 18))
    # votes the inverse of the pad level, which an offset within half a UI can't give
    with pytest.raises(ParameterError, match="no sampling offset"):
        Corner(measured([1 - level for level in EARLY_FIRST], 18))


def test_votes_inside_the_guard_stand_at_an_end_code():
    # main + copy = 775 + 20 code: code 0 reads high 25 ps before one UI, and the change at
    # 41/42 asks for an offset of -15 to 5 ps; 15 ps leaves both votes 10 ps inside the guard
    votes = runs((1, 42), (0, 22))
    corner = Corner(measured(votes, 41, main=375.0, copy=400.0))
    assert corner.edge_votes.offset == pytest.approx(15.0, abs=0.05)
    assert corner.edge_votes.worst == pytest.approx(10.0, abs=0.05)
    assert probabilities(corner).tolist() == votes

    # 20 ps earlier, code 0 passes below its own vote's change, half a step under it
    codes = np.arange(64)
    drifted = Corner(measured(votes, 41, main=375.0, copy=400.0,
                              clock__drift_main_ps=list(365.0 + 10.0 * codes),
                              clock__drift_copy_ps=list(390.0 + 10.0 * codes)))
    assert drifted.edge_late_probability(0, drift=1.0) == 0.0
    assert drifted.edge_late_probability(1, drift=1.0) == 1.0


def test_drifted_tables_meet_the_measured_changes_and_the_fitted_crossings():
    codes = np.arange(64)
    corner = Corner(measured(EARLY_FIRST, 18, clock__drift_main_ps=list(220.0 + 10.0 * codes),
                             clock__drift_copy_ps=list(245.0 + 10.0 * codes)))
    # 40 ps later is two codes up
    assert probabilities(corner, drift=1.0)[:62].tolist() == EARLY_FIRST[2:]
    assert probabilities(corner, drift=0.5)[:63].tolist() == EARLY_FIRST[1:]

    # 760 ps later, code 61 on passes three UI less the 5 ps offset, beyond the sweep
    far = Corner(measured(EARLY_FIRST, 18, clock__drift_main_ps=list(580.0 + 10.0 * codes),
                          clock__drift_copy_ps=list(605.0 + 10.0 * codes)))
    assert probabilities(far, drift=1.0)[58:].tolist() == [0, 0, 0, 1, 1, 1]
    with pytest.raises(ValueError):
        corner.trained_delay(drift=1.0)


def test_lock_point_off_ui_2_replaces_the_copy_mismatch():
    eye = {"pulse__far": list(0.4 * trapezoid()), "pulse__far_start_ps": 100.0}
    corner = Corner(measured(EARLY_FIRST, 18, **eye))
    budget = corner.timing_budget()
    assert "copy mismatch" not in budget.items
    assert budget.items["lock point off UI/2"] == pytest.approx(20.0)
    assert budget.items["tracking dither"] == pytest.approx(10.0)

    # on the wrap the search ends where D_clk is one UI, on the bit edge
    wrap = Corner(measured(runs((1, 39), (0, 25)), 38, main=400.0, copy=425.0, **eye))
    assert wrap.lock_offset_ps(38) == pytest.approx(380.0)
    assert wrap.timing_budget().items["lock point off UI/2"] == pytest.approx(380.0)
    assert min(wrap.margin_ui()) < 0 < min(corner.margin_ui())

    # a whole UI later samples the next bit alike
    codes = np.arange(64)
    line = Corner(params(clock__main_ps=list(600.0 + 10.0 * codes)))
    assert line.lock_offset_ps(60) == pytest.approx(0.0)
    assert line.lock_offset_ps(59) == pytest.approx(-10.0)
    assert line.lock_offset_ps(0) == pytest.approx(200.0)


def test_files_without_votes_keep_the_ideal_vote_and_say_so():
    corner = Corner(params())
    assert corner.edge_votes is None and corner.search_code is None
    assert "clock.votes" in corner.assumed
    assert "copy mismatch" in corner.timing_budget().items


@pytest.mark.parametrize("change", [
    {"clock__votes": EARLY_FIRST[:63]},
    {"clock__votes": EARLY_FIRST[:63] + [2]},
    {"clock__search_code": 64},
    {"clock__search_code": 18.5},
    {"assumed": ["clock.votes"]},
])
def test_garbled_votes_are_refused(change):
    with pytest.raises(ParameterError):
        Corner(measured(EARLY_FIRST, 18, **change))
    alone = measured(EARLY_FIRST, 18)
    del alone["clock"]["search_code"]
    with pytest.raises(ParameterError, match="together"):
        Corner(alone)


def test_bit_error_probability():
    corner = Corner(params(pulse__far=list(0.1 * trapezoid()), pulse__far_start_ps=100.0))
    trims_n = [corner.trained_trim(0, k, "n") for k in range(4)]
    trims_p = [corner.trained_trim(0, k, "p") for k in range(4)]
    assert corner.bit_error_probability(0, 20, trims_n, trims_p) < 1e-12

    # a trim far off, or the sampling point on the bit boundary (D_clk 800 ps)
    assert corner.bit_error_probability(0, 20, [63] + trims_n[1:], trims_p) > 1e-3
    assert corner.bit_error_probability(0, 20, trims_n, trims_p[:3] + [0]) > 1e-3
    assert corner.bit_error_probability(0, 60, trims_n, trims_p) > 0.1
    with pytest.raises(ValueError):
        corner.bit_error_probability(0, 20, trims_n[:3], trims_p)


def test_a_ui_later_samples_the_next_bit_alike():
    codes = np.arange(64)
    far = {"pulse__far": list(0.4 * trapezoid() + 0.05 * np.roll(trapezoid(), 80)), "pulse__far_start_ps": 100.0}
    early = Corner(params(clock__main_ps=list(200.0 + 10.0 * codes), **far))
    late = Corner(params(clock__main_ps=list(1000.0 + 10.0 * codes), **far))
    assert late.pda(1200.0).eye == pytest.approx(early.pda(400.0).eye, abs=1e-12)
    assert early.pda(400.0).eye == pytest.approx(0.35, abs=1e-9)
    assert late.pda(-400.0).eye == pytest.approx(early.pda(400.0).eye, abs=1e-12)

    # every wire's skew, the ones that carry D_clk past a bit boundary included
    for wire in range(8):
        trims_n = [early.trained_trim(wire, k, "n") for k in range(4)]
        trims_p = [early.trained_trim(wire, k, "p") for k in range(4)]
        for code in (20, 58, 59, 60, 61, 63):
            assert late.bit_error_probability(wire, code, trims_n, trims_p) == \
                pytest.approx(early.bit_error_probability(wire, code, trims_n, trims_p), rel=1e-9, abs=1e-300)
    assert early.bit_error_probability(0, 20, trims_n, trims_p) < 1e-12

    bits = prbs7(64, 3).astype(float)
    quiet = np.full(64, 0.5)
    low = np.zeros(64)
    at_centre = early.eye_height(low, bits, quiet, quiet, quiet, quiet, phase_ps=400.0)
    a_ui_on = late.eye_height(low, bits, quiet, quiet, quiet, quiet, phase_ps=1200.0)
    assert a_ui_on.height == pytest.approx(at_centre.height, abs=1e-12)
    assert a_ui_on.height == pytest.approx(0.35, abs=1e-9)


def linear(first, last):
    return list(first + (last - first) * np.arange(64) / 63)


def test_search_without_votes_ends_below_a_low_to_high_change():
    # tt: main + copy passes one UI between codes 8 and 9
    tt = Corner(params(clock__main_ps=linear(326.0, 852.0), clock__copy_ps=linear(332.0, 858.0)))
    assert tt.trained_delay() == 8
    assert tt.d_clk_ps(8) == pytest.approx(326.0 + 526.0 * 8 / 63)

    # ss_hot: high from code 0, low past two UI at code 26 and high again past three at 58
    ss_hot = Corner(params(clock__main_ps=linear(473.0, 1277.0), clock__copy_ps=linear(469.0, 1273.0)))
    assert [ss_hot.edge_late_probability(code) > 0.5 for code in (0, 25, 26, 57, 58)] == [True, True, False,
                                                                                        False, True]
    assert ss_hot.trained_delay() == 57
    assert ss_hot.d_clk_ps(57) == pytest.approx(1200.4, abs=0.1)
    assert ss_hot.lock_offset_ps(57) == pytest.approx(0.4, abs=0.1)


def test_measured_votes_at_ss_cold_fit_a_late_rising_decision():
    table = np.loadtxt(CASES / "clock_sweep_ss_1v14_m40.txt")
    votes = table[:, 3].astype(int).tolist()
    corner = Corner(params(clock__main_ps=list(table[:, 1]), clock__copy_ps=list(table[:, 2]),
                           clock__votes=votes, clock__search_code=59, clock__jitter_rms_ps=0.0))
    # high to low at 1600.2 ps of main + copy, low to high at 2464.3 ps rather than 2400
    assert corner.edge_votes.falling_offset == pytest.approx(-0.15, abs=0.01)
    assert corner.edge_votes.offset == pytest.approx(-64.33, abs=0.01)
    assert corner.edge_votes.worst == 0.0
    assert probabilities(corner).tolist() == votes
    assert corner.lock_offset_ps(59) == pytest.approx(46.76, abs=0.01)


def test_measured_votes_at_ss_hot_stand_where_the_falling_pad_is_decided_more_than_once():
    # codes 22 to 25 read 1, 0, 1, 0 up to 87 ps before two UI, where the pad falls on the
    # far data's crossing; the rising pad at three UI changes once, 20 ps late
    table = np.loadtxt(CASES / "clock_sweep_ss_1v14_105.txt")
    votes = table[:, 3].astype(int).tolist()
    corner = Corner(params(clock__main_ps=list(table[:, 1]), clock__copy_ps=list(table[:, 2]),
                           clock__votes=votes, clock__search_code=57))
    reach = table[:, 1] + table[:, 2]
    changes = np.flatnonzero(np.diff(votes))
    middles = (reach[changes] + reach[changes + 1]) / 2
    assert corner.edge_votes.offset == pytest.approx(2400 - middles[-1])
    assert corner.edge_votes.falling_offset == pytest.approx(1600 - np.mean(middles[:3]))
    assert corner.edge_votes.worst == 0.0
    assert np.round(probabilities(corner)).astype(int).tolist() == votes


def test_a_rising_crossing_decided_more_than_once_is_refused():
    # the same table with code 58 low again: the search's own crossing must change once
    table = np.loadtxt(CASES / "clock_sweep_ss_1v14_105.txt")
    votes = table[:, 3].astype(int).tolist()
    votes[59] = 0
    with pytest.raises(VoteFitError, match="no sampling offset"):
        Corner(params(clock__main_ps=list(table[:, 1]), clock__copy_ps=list(table[:, 2]),
                      clock__votes=votes, clock__search_code=57))


def test_offset_residue_is_optional_and_carried():
    assert Corner(params()).residue is None
    corner = Corner(params(slicers__residue_sigma=0.002, slicers__residue_worst=0.0065))
    assert corner.residue == {"sigma": 0.002, "worst": 0.0065}
    # not in the eye yet
    assert corner.pda().eye == Corner(params()).pda().eye


@pytest.mark.parametrize("changes", [
    dict(slicers__residue_sigma=0.002),
    dict(slicers__residue_worst=0.0065),
    dict(slicers__residue_sigma=-0.002, slicers__residue_worst=0.0065),
    dict(slicers__residue_sigma="2 mV", slicers__residue_worst=0.0065),
])
def test_offset_residue_half_given_or_garbled_fails(changes):
    with pytest.raises(ParameterError):
        Corner(params(**changes))


def test_pipeline_and_name():
    corner = Corner(params())
    assert corner.pipeline_qclk == 10 and corner.name == "tt"
    with pytest.raises(ParameterError):
        Corner(params(timing__pipeline_qclk=10.5))


# PARAMETER FILES

def garbled_files(folder):
    good = params()
    cases = {}

    missing = copy.deepcopy(good)
    del missing["slicers"]["noise_rms"]
    cases["missing_key"] = json.dumps(missing)
    short = copy.deepcopy(good)
    short["slicers"]["threshold_n"][2] = short["slicers"]["threshold_n"][2][:63]
    cases["short_table"] = json.dumps(short)
    word = copy.deepcopy(good)
    word["clock"]["jitter_rms_ps"] = "3 ps"
    cases["word_for_number"] = json.dumps(word)
    nan = copy.deepcopy(good)
    nan["pulse"]["far"][5] = float("nan")
    cases["nan_sample"] = json.dumps(nan)
    null = copy.deepcopy(good)
    null["clock"]["main_ps"] = None
    cases["null_table"] = json.dumps(null)
    flag = copy.deepcopy(good)
    flag["vdd"] = True
    cases["bool_for_number"] = json.dumps(flag)
    section = copy.deepcopy(good)
    section["hybrid"] = [0.004, -0.004]
    cases["list_for_section"] = json.dumps(section)
    negative = copy.deepcopy(good)
    negative["slicers"]["noise_rms"] = -0.001
    cases["negative_noise"] = json.dumps(negative)
    cases["truncated"] = json.dumps(good)[:5000]
    cases["empty"] = ""

    folder.mkdir(exist_ok=True)
    paths = {}
    for name, text in cases.items():
        paths[name] = folder / f"{name}.json"
        paths[name].write_text(text)
    paths["absent"] = folder / "absent.json"
    return paths


GARBLED = ["missing_key", "short_table", "word_for_number", "nan_sample", "null_table", "bool_for_number",
           "list_for_section", "negative_noise", "truncated", "empty", "absent"]


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_parameter_file_fails(tmp_path, case):
    path = garbled_files(tmp_path / "params")[case]
    with pytest.raises(ParameterError):
        Corner.load(path)


def test_command_fails_on_a_garbled_file(tmp_path):
    path = garbled_files(tmp_path / "params")["missing_key"]
    result = subprocess.run([sys.executable, "-m", "duplex.model", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_rms" in result.stderr


def test_good_file_loads(tmp_path):
    path = tmp_path / "good.json"
    path.write_text(json.dumps(params()))
    assert Corner.load(path).ui == UI


# SYNTHETIC CORNER

def test_synthetic_file_is_current(tmp_path):
    saved = SYNTHETIC.read_text()
    subprocess.run([sys.executable, str(CASES / "model_synthetic.py"), "--out", str(tmp_path / "again.json")],
                   check=True, cwd=ROOT)
    assert (tmp_path / "again.json").read_text() == saved


def test_synthetic_corner_figures():
    corner = Corner.load(SYNTHETIC)
    figures = corner.summary()
    assert figures["margin_ui"] == pytest.approx(0.36, abs=0.02)
    assert min(corner.margin_ui()) == pytest.approx(figures["margin_ui"])
    assert 300 < figures["pda_eye_mv"] < 420
    # main + copy 785.8 ps at code 19 and 802.8 ps at code 20
    assert figures["delay_code"] == 19


def test_bathtub_command_writes_a_small_plot(tmp_path):
    png = tmp_path / "bathtub.png"
    result = subprocess.run([sys.executable, "-m", "duplex.bathtub", str(SYNTHETIC), str(png)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert "margin_ui_left = 0.36" in result.stdout
    assert 5_000 < png.stat().st_size < 60_000
