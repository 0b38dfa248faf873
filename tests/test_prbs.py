import numpy as np
import pytest

from duplex.prbs import PERIOD, prbs7


def test_first_bits_from_all_ones():
    bits = "".join(str(bit) for bit in prbs7(14, seed=0x7F))
    assert bits == "00000010000011"


def test_period_and_balance():
    bits = prbs7(3 * PERIOD, seed=0x5A)
    assert PERIOD == 127
    assert np.count_nonzero(bits[:PERIOD]) == 64
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[2 * PERIOD:])
    for shorter in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shorter))


def test_recurrence():
    bits = prbs7(300, seed=0x13).astype(int)
    n = np.arange(7, bits.size)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_every_seed_is_a_rotation():
    reference = np.concatenate([prbs7(PERIOD)] * 2)
    for seed in (0x01, 0x40, 0x2B, 0x7E):
        bits = prbs7(PERIOD, seed=seed)
        assert any(np.array_equal(bits, reference[shift:shift + PERIOD]) for shift in range(PERIOD))


def test_output_type():
    bits = prbs7(10, seed=1)
    assert bits.dtype == np.uint8
    assert bits.shape == (10,)
    assert prbs7(0).size == 0


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.0])
def test_bad_count(count):
    with pytest.raises(ValueError):
        prbs7(count)
