import pytest

from tests.rtl.simulation import simulate

CASES = ["outputs_known_after_reset", "clean_burst", "one_flipped_bit", "wrong_seed",
         "seeds_lengths_and_gaps", "short_burst_counts_missing_bits", "burst_without_last_word",
         "back_to_back_bursts"]


@pytest.mark.parametrize("case", CASES)
def test_prbs7(case):
    simulate("prbs7", case)
