import pytest

from tests.rtl.simulation import simulate

CASES = ["outputs_known_after_reset", "single_preamble_events", "random_streams",
         "every_place_in_the_word", "back_to_back_bursts", "preamble_fault_count",
         "preamble_fault_saturation", "rearm_after_burst"]


@pytest.mark.parametrize("case", CASES)
def test_deser16(case):
    simulate("deser16", case)
