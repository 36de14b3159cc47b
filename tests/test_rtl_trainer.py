import pytest

from tests.rtl.simulation import simulate

CASES = ["outputs_known_after_reset", "eye_at_position_zero", "eye_at_position_31",
         "eye_at_position_4", "even_arc_takes_lower_middle", "equal_arcs_take_the_first",
         "all_positions_pass", "no_position_passes", "vref_range_at_the_edges", "burst_time_out",
         "random_maps", "tracking_follows_small_moves", "tracking_follows_a_moved_edge",
         "tracking_falls_back_to_the_search", "tracking_burst_time_out", "tracking_random_maps"]


@pytest.mark.parametrize("case", CASES)
def test_trainer(case):
    simulate("trainer", case)
