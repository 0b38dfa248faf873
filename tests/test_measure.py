from pathlib import Path

import numpy as np
import pytest

from duplex.measure import (align_and_compare, crossings, decide, echo_peak, energy_pj_per_bit,
                            eye_height, rx_latency, tx_latency, worst_eye_height)
from duplex.prbs import PERIOD, prbs7
from duplex.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def ramps():
    time, vectors = read_wrdata(CASES / "wrdata_single_names.txt", single_scale=True)
    return time, vectors["v(a)"], vectors["v(b)"]


# CROSSINGS

def test_crossing_of_sampled_ramps():
    time, rising, falling = ramps()
    assert crossings(time, rising, 0.6, "rise") == pytest.approx([0.5 * NS], abs=1e-15)
    assert crossings(time, falling, 0.5, "fall") == pytest.approx([0.75 * NS], abs=1e-15)
    assert crossings(time, rising, 0.6, "fall").size == 0
    assert crossings(time, falling, 0.5, "rise").size == 0


def test_crossing_edges_of_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    wave = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    assert crossings(time, wave, 0.3, "rise") == pytest.approx([0.25 * NS, 2.25 * NS], abs=1e-15)
    assert crossings(time, wave, 0.3, "fall") == pytest.approx([1.75 * NS, 3.75 * NS], abs=1e-15)


def test_crossing_through_a_sample_on_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 0.6, 0.6, 1.2])
    assert crossings(time, wave, 0.6, "rise") == pytest.approx([2.0 * NS], abs=1e-15)


@pytest.mark.parametrize("time, wave, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
])
def test_crossing_bad_input(time, wave, edge):
    with pytest.raises(ValueError):
        crossings(time, wave, 0.5, edge)


# DECISIONS

def test_decide():
    time, rising, falling = ramps()
    instants = np.array([0.2, 0.45, 0.55, 1.9]) * NS
    assert decide(time, rising, instants, 0.6).tolist() == [0, 0, 1, 1]
    assert decide(time, falling, instants, 0.5).tolist() == [1, 1, 1, 0]
    assert decide(time, rising, instants, 0.6).dtype == np.uint8


def test_decide_outside_the_data():
    time, rising, _ = ramps()
    with pytest.raises(ValueError):
        decide(time, rising, [1.0 * NS, 2.1 * NS], 0.6)


# BIT ERRORS

def test_align_finds_lag_and_counts_errors():
    sent = prbs7(2 * PERIOD, seed=0x35)
    received = np.concatenate(([1, 1, 0, 1, 0], sent[:PERIOD]))
    received[5 + 10] ^= 1
    received[5 + 50] ^= 1
    assert align_and_compare(sent, received, max_lag=16, expected=PERIOD) == (2, PERIOD, 5)


def test_align_clean_at_zero_lag():
    sent = prbs7(PERIOD)
    assert align_and_compare(sent, sent.copy(), max_lag=8) == (0, PERIOD, 0)


def test_align_counts_bits_not_received():
    sent = prbs7(PERIOD, seed=0x11)
    received = np.concatenate(([0, 0, 1], sent[:120]))
    assert align_and_compare(sent, received, max_lag=8) == (7, 120, 3)


def test_align_lag_beyond_reach():
    sent = prbs7(PERIOD, seed=0x22)
    received = np.concatenate((np.zeros(9, dtype=np.uint8), sent))
    errors, compared, lag = align_and_compare(sent, received, max_lag=4)
    assert errors > 20
    assert compared == PERIOD


@pytest.mark.parametrize("sent, received, max_lag, expected", [
    (prbs7(10), [], 4, None),
    ([], [0, 1], 4, None),
    (prbs7(10), [0, 2, 1], 4, None),
    (prbs7(10), [0, 1, 1], -1, None),
    (prbs7(10), [0, 1, 1], 4, 11),
    (prbs7(10), [0, 1, 1], 4, 0),
    (prbs7(10), [0, 1, 1], 4, 2.5),
])
def test_align_bad_input(sent, received, max_lag, expected):
    with pytest.raises(ValueError):
        align_and_compare(sent, received, max_lag, expected)


# EYE

def eye_case(low_one, high_zero, seed=0x7F):
    far = prbs7(PERIOD, seed=seed)
    samples = np.where(far == 1, 0.200, -0.200)
    samples[np.flatnonzero(far == 1)[17]] = low_one
    samples[np.flatnonzero(far == 0)[40]] = high_zero
    return samples, far


def test_eye_height():
    samples, far = eye_case(0.150, -0.170)
    assert eye_height(samples, far) == pytest.approx(0.320, abs=1e-12)


def test_closed_eye_is_negative():
    samples, far = eye_case(-0.050, 0.030)
    assert eye_height(samples, far) == pytest.approx(-0.080, abs=1e-12)


def test_worst_slicer_in_both_orders():
    wide = eye_case(0.150, -0.170, seed=0x01)
    narrow = eye_case(0.130, -0.150, seed=0x02)
    assert worst_eye_height([wide[0], narrow[0]], [wide[1], narrow[1]]) == (pytest.approx(0.280), 1)
    assert worst_eye_height([narrow[0], wide[0]], [narrow[1], wide[1]]) == (pytest.approx(0.280), 0)


@pytest.mark.parametrize("samples, far", [
    ([0.2, 0.2, 0.1], [1, 1, 1]),
    ([-0.2, -0.1], [0, 0]),
    ([0.2, -0.2], [1, 0, 1]),
    ([0.2, -0.2], [1, 3]),
    ([0.2, np.nan], [1, 0]),
])
def test_eye_bad_input(samples, far):
    with pytest.raises(ValueError):
        eye_height(samples, far)


def test_worst_eye_bad_input():
    samples, far = eye_case(0.150, -0.170)
    with pytest.raises(ValueError):
        worst_eye_height([], [])
    with pytest.raises(ValueError):
        worst_eye_height([samples, samples], [far])


# ECHO

def own_pattern():
    own = prbs7(PERIOD, seed=0x4C)
    edge = own != np.roll(own, 1)
    return own, edge


def test_echo_at_own_edges_is_not_halved():
    own, edge = own_pattern()
    rising = edge & (own == 1)
    samples = np.where(rising, 0.048, 0.0)
    assert echo_peak(samples, own, 0.0, 0.0, edge) == pytest.approx(0.048, abs=1e-12)

    # half of the ones follow a zero, so a mean for each own level halves it
    level_mean = np.where(own == 1, samples[own == 1].mean(), samples[own == 0].mean())
    assert np.max(np.abs(samples - level_mean)) == pytest.approx(0.024, abs=1e-12)


def test_echo_uses_the_static_level_of_the_own_bit():
    own, edge = own_pattern()
    samples = np.where(own == 1, 0.013, -0.015)
    no_edge = np.zeros_like(edge)
    assert echo_peak(samples, own, 0.010, -0.010, no_edge) == pytest.approx(0.005, abs=1e-12)


@pytest.mark.parametrize("own_bit, sample", [(1, 0.030), (0, -0.030)])
def test_echo_at_an_edge_takes_the_larger_residue(own_bit, sample):
    own, edge = own_pattern()
    samples = np.where(own == 1, 0.010, -0.010)
    samples[np.flatnonzero(edge & (own == own_bit))[3]] = sample
    assert echo_peak(samples, own, 0.010, -0.010, edge) == pytest.approx(0.040, abs=1e-12)


def test_echo_peak_in_both_orders():
    own, edge = own_pattern()
    no_edge = np.zeros_like(edge)
    first, last = np.flatnonzero(own == 1)[[2, 50]]
    for small, large in ((first, last), (last, first)):
        samples = np.where(own == 1, 0.010, -0.010)
        samples[small] = 0.010 - 0.004
        samples[large] = 0.010 + 0.009
        assert echo_peak(samples, own, 0.010, -0.010, no_edge) == pytest.approx(0.009, abs=1e-12)


@pytest.mark.parametrize("samples, own, edge", [
    ([0.0, 0.0], [1, 0, 1], [False, False, False]),
    ([0.0, 0.0], [1, 0], [False]),
    ([0.0, 0.0], [1, 2], [False, False]),
    ([0.0, 0.0], [1, 0], [0, 2]),
    ([0.0, np.nan], [1, 0], [False, False]),
    ([], [], []),
])
def test_echo_bad_input(samples, own, edge):
    with pytest.raises(ValueError):
        echo_peak(samples, own, 0.0, 0.0, edge)


# LATENCY

UI = 0.8 * NS
SELECT = np.arange(6) * UI
BITS = np.array([0, 1, 1, 1, 0, 1])   # the bit before the first select edge, then one a select edge


def test_tx_pairs_each_crossing_with_its_own_bit():
    # BITS change at select edges 0, 3 and 4
    pad = SELECT[[0, 3, 4]] + np.array([0.30, 0.36, 0.31]) * NS
    assert tx_latency(SELECT[:5], BITS, pad, UI) == pytest.approx(0.36 * NS, abs=1e-15)
    pad = SELECT[[0, 3, 4]] + np.array([0.36, 0.30, 0.31]) * NS
    assert tx_latency(SELECT[:5], BITS, pad, UI) == pytest.approx(0.36 * NS, abs=1e-15)


def test_tx_over_one_ui_is_not_read_800_ps_short():
    # a 0.95 ns path puts each crossing 0.15 ns after the next bit's select edge
    pad = SELECT[[0, 3, 4]] + 0.95 * NS
    with pytest.raises(ValueError, match="outside 0 to 1 UI"):
        tx_latency(SELECT[:5], BITS, pad, UI)


@pytest.mark.parametrize("select, bits, pad", [
    (SELECT[:5], BITS[:5], SELECT[[0, 3, 4]] + 0.3 * NS),
    (SELECT[:5], BITS, SELECT[[0, 3]] + 0.3 * NS),
    (SELECT[:5], BITS, SELECT[[0, 2, 3, 4]] + 0.3 * NS),
    (SELECT[:5], BITS, SELECT[[0, 3, 4]] - 0.1 * NS),
    (SELECT[:5], np.zeros(6), [0.3 * NS]),
    (SELECT[:5][::-1], BITS, SELECT[[0, 3, 4]] + 0.3 * NS),
    (SELECT[:5], BITS, []),
])
def test_tx_bad_input(select, bits, pad):
    with pytest.raises(ValueError):
        tx_latency(select, bits, pad, UI)


# instants of slicers 3, 0, 1, 2, 3, 0 ... one UI apart from 0.6 ns
INSTANTS = 0.6 * NS + np.arange(10) * UI
SLICERS = (np.arange(10) + 3) % 4


def test_rx_takes_the_deciding_slicer_not_a_slow_neighbour():
    # crossing at 1.0 ns, decided by slicer 0 at 1.4 ns (q0 at 1.75 ns); slicer 3's
    # slow output from 0.6 ns lands at 1.05 ns
    q = [np.array([1.75]) * NS, np.array([]), np.array([]), np.array([1.05]) * NS]
    assert rx_latency([1.0 * NS], INSTANTS, SLICERS, q, UI) == pytest.approx(0.75 * NS, abs=1e-15)


def test_rx_worst_in_both_orders():
    crossings = np.array([1.0, 1.8]) * NS
    q = [np.array([1.70]) * NS, np.array([2.62]) * NS, np.array([]), np.array([])]
    assert rx_latency(crossings, INSTANTS, SLICERS, q, UI) == pytest.approx(0.82 * NS, abs=1e-15)
    q = [np.array([1.82]) * NS, np.array([2.50]) * NS, np.array([]), np.array([])]
    assert rx_latency(crossings, INSTANTS, SLICERS, q, UI) == pytest.approx(0.82 * NS, abs=1e-15)


def test_rx_skips_a_slicer_that_keeps_its_output():
    crossings = np.array([1.0, 1.8]) * NS
    q = [np.array([1.70]) * NS, np.array([5.4]) * NS, np.array([]), np.array([])]
    assert rx_latency(crossings, INSTANTS, SLICERS, q, UI) == pytest.approx(0.70 * NS, abs=1e-15)


@pytest.mark.parametrize("crossings, instants, slicers, q", [
    ([1.0 * NS], INSTANTS, SLICERS, [[], [], [], []]),
    ([8.0 * NS], INSTANTS, SLICERS, [[1.75 * NS], [], [], []]),
    ([0.2 * NS, 1.0 * NS], INSTANTS[1:], SLICERS[1:], [[1.75 * NS], [], [], []]),
    ([1.0 * NS], INSTANTS, SLICERS[:9], [[1.75 * NS], [], [], []]),
    ([1.0 * NS], INSTANTS, SLICERS + 1, [[1.75 * NS], [], [], []]),
    ([1.0 * NS], INSTANTS[::-1], SLICERS, [[1.75 * NS], [], [], []]),
    ([], INSTANTS, SLICERS, [[1.75 * NS], [], [], []]),
])
def test_rx_bad_input(crossings, instants, slicers, q):
    with pytest.raises(ValueError):
        rx_latency(crossings, instants, slicers, q, UI)


# ENERGY

def test_energy_from_ngspice_supply_current():
    # 1.2 V into 120 ohm, plus a 5 mA load that ramps on from 1.0 to 1.1 ns
    time, vectors = read_wrdata(CASES / "wrdata_supply.txt", single_scale=False, names=["i"])
    assert vectors["i"][0] == pytest.approx(-0.010)
    charge = 0.010 * 1.5 * NS + 0.005 * (0.05 + 0.9) * NS
    expected = 1.2 * charge / (1.5 * NS) / 2.5e9 * 1e12
    assert expected == pytest.approx(6.32)
    result = energy_pj_per_bit(time, vectors["i"], 1.2, 0.5 * NS, 2.0 * NS, 2.5e9)
    assert result == pytest.approx(expected, rel=1e-6)


def test_energy_sign_and_rate():
    time = np.linspace(0.0, 4 * NS, 9)
    drawn = energy_pj_per_bit(time, np.full(9, -0.010), 1.2, 1 * NS, 3 * NS, 1.25e9)
    assert drawn == pytest.approx(9.6, rel=1e-12)
    assert energy_pj_per_bit(time, np.full(9, 0.010), 1.2, 1 * NS, 3 * NS, 1.25e9) == pytest.approx(-9.6)
    assert energy_pj_per_bit(time, np.full(9, -0.010), 1.2, 1 * NS, 3 * NS, 2.5e9) == pytest.approx(4.8)


def test_energy_with_supply_waveform():
    time = np.linspace(0.0, 4 * NS, 9)
    vdd = np.where(time < 2 * NS, 1.2, 1.0)
    vdd[4] = 1.2
    current = np.full(9, -0.010)
    # power is 12 mW to 2 ns, then falls linearly to 10 mW at 2.5 ns
    expected = (12e-3 * 1.5 + 11e-3 * 0.5 + 10e-3 * 0.5) * NS / (2.5 * NS) / 1e9 * 1e12
    assert energy_pj_per_bit(time, current, vdd, 0.5 * NS, 3 * NS, 1e9) == pytest.approx(expected)


@pytest.mark.parametrize("t0, t1, rate", [
    (-0.1 * NS, 2 * NS, 1e9),
    (1 * NS, 4.1 * NS, 1e9),
    (2 * NS, 2 * NS, 1e9),
    (3 * NS, 1 * NS, 1e9),
    (1 * NS, 3 * NS, 0.0),
])
def test_energy_bad_window_or_rate(t0, t1, rate):
    time = np.linspace(0.0, 4 * NS, 9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time, np.full(9, -0.010), 1.2, t0, t1, rate)
