import pytest

from tests.rtl.simulation import simulate

CASES = ["outputs_known_after_reset", "word_rate_fast_write_clock", "slow_write_clock",
         "random_gaps_both_ratios", "random_gaps_reverse_ratio", "overflow_when_written_too_fast",
         "eight_entries_with_the_reader_stopped"]


@pytest.mark.parametrize("case", CASES)
def test_rx_fifo(case):
    simulate("rx_fifo", case)
