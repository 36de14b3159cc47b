import numpy as np
import pytest

from model.prbs import PREAMBLE, PrbsError, burst, prbs7


def longest_run(bits, value):
    longest = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        longest = max(longest, run)
    return longest


def test_first_bits_of_default_seed():
    assert prbs7()[:10].tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_period_is_127():
    bits = prbs7(length=254)

    assert np.array_equal(bits[:127], bits[127:])
    assert len(set(bits.tolist())) == 2


def test_balance_and_runs():
    bits = prbs7()

    assert len(bits) == 127
    assert np.count_nonzero(bits) == 64
    assert np.count_nonzero(bits == 0) == 63
    assert longest_run(bits, 1) == 7
    assert longest_run(bits, 0) == 6


def test_recurrence_of_x7_x6_1():
    bits = prbs7(length=200)

    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_other_seed_is_a_rotation():
    default = prbs7().tolist()
    other = prbs7(seed=0x15).tolist()

    assert other != default
    assert other in [default[k:] + default[:k] for k in range(127)]


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(PrbsError, match="seed"):
        prbs7(seed=seed)


def test_burst_is_preamble_then_payload():
    payload = prbs7()
    bits = burst(payload)

    assert bits[:8].tolist() == [0, 0, 0, 0, 0, 1, 1, 0]
    assert list(PREAMBLE) == [0, 0, 0, 0, 0, 1, 1, 0]
    assert np.array_equal(bits[8:], payload)
    assert len(bits) == 135


def test_burst_bad_payload_raises():
    with pytest.raises(PrbsError, match="other than 0 or 1"):
        burst([0, 1, 2])
    with pytest.raises(PrbsError, match="nonempty"):
        burst([])
