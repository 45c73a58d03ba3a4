import numpy as np
import pytest

from rxlane.prbs import count_errors, prbs, prbs7, prbs15


def test_prbs7_period_and_weight():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    words = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(words) == 127


def test_prbs7_recurrence_and_seed():
    bits = prbs7(200, seed=0x01)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    # seed 1 is b[-1] = 1, which returns through both taps (b[5] and b[6])
    assert list(bits[:8]) == [0, 0, 0, 0, 0, 1, 1, 0]


def test_prbs15_period_and_weight():
    bits = prbs15(32767 + 100, seed=0x1234)
    assert bits[:32767].sum() == 16384
    assert np.array_equal(bits[:100], bits[32767:])
    assert not np.array_equal(bits[:100], bits[16000:16100])


def test_seeds_shift_the_same_sequence():
    reference = prbs7(254)
    other = prbs7(127, seed=0x35)
    assert not np.array_equal(other, reference[:127])
    assert any(np.array_equal(other, reference[lag:lag + 127]) for lag in range(127))


def test_three_flips_at_unknown_lag():
    period = prbs7(127)
    received = np.tile(period, 3)[83:83 + 254].copy()
    received[[4, 130, 251]] ^= 1
    assert count_errors(received, period) == (3, 254, 83)


def test_error_count_on_prbs15():
    period = prbs15(32767, seed=0x4321)
    received = period[20000:20254].copy()
    received[[0, 253]] ^= 1
    assert count_errors(received, period) == (2, 254, 20000)


def test_inverted_data_counts_every_bit_wrong():
    period = prbs7(127)
    errors, compared, _ = count_errors(1 - np.tile(period, 2), period)
    assert compared == 254
    # an inverted PRBS7 matches no shift of itself, so many errors remain
    assert errors > 100


@pytest.mark.parametrize("received, sent", [
    ([], prbs7(127)),
    (prbs7(10), []),
    (np.array([0, 1, 2, 1]), prbs7(127)),
    (np.array([0.0, np.nan, 1.0]), prbs7(127)),
    (np.array(["0", "1"]), prbs7(127)),
    (np.zeros((2, 8)), prbs7(127)),
])
def test_garbled_input_raises(received, sent):
    with pytest.raises(ValueError):
        count_errors(received, sent)


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 0x80), (9, 1), (15, 0)])
def test_bad_generator_arguments_raise(order, seed):
    with pytest.raises(ValueError):
        prbs(order, 10, seed)
