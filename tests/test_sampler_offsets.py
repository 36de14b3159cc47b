import re
from pathlib import Path

import numpy as np
import pytest

from bench import sampler_offsets
from bench.sampler_offsets import OffsetError

SAMPLER = Path(__file__).resolve().parent.parent / "spice" / "sampler.sp"

SMALL = """* other cell
.subckt other a b
Nx a b 0 0 nmos_lvt l=20n nfin=1
.ends other
.subckt sampler inp inn clk q vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ tail
Cw_tail tail vss {wirecap*cfactor}
Np q inp vdd vdd pmos_lvt l=20n nfin=1 $ pull-up
nlower q inn vss vss nmos_lvt l=20n nfin=1
.ends sampler
"""


def comparators(offsets_mv):
    offsets = np.asarray(offsets_mv)
    return lambda levels: np.asarray(levels) > offsets


def test_bisection_finds_known_offsets_either_side():
    offsets = [-20.3, 0.0, 5.55, 31.0, -0.2]
    found = sampler_offsets.bisect(comparators(offsets), len(offsets))
    resolution = 2 * sampler_offsets.SEARCH_MV / 2 ** sampler_offsets.PASSES
    assert np.all(np.abs(found - offsets) <= resolution / 2)
    assert np.sign(found[0]) == -1 and np.sign(found[2]) == 1


def test_bisection_fails_beyond_its_range():
    with pytest.raises(OffsetError, match="sampler 1"):
        sampler_offsets.bisect(comparators([1.0, 40.0]), 2)
    with pytest.raises(OffsetError, match="sampler 0"):
        sampler_offsets.bisect(comparators([-33.0, 1.0]), 2)


def test_bisection_fails_on_a_short_answer():
    with pytest.raises(OffsetError, match="decisions"):
        sampler_offsets.bisect(lambda levels: [True], 3)


def test_subcircuit_is_found_once():
    assert sampler_offsets.sampler_subckt(SMALL).splitlines()[0].startswith(".subckt sampler")
    with pytest.raises(OffsetError, match="0 definitions"):
        sampler_offsets.sampler_subckt(SMALL.replace("sampler", "latch"))
    with pytest.raises(OffsetError, match="2 definitions"):
        sampler_offsets.sampler_subckt(SMALL + SMALL[SMALL.index(".subckt sampler"):])


def test_every_transistor_gets_its_own_draw():
    subckt = sampler_offsets.sampler_subckt(SMALL)
    text = sampler_offsets.mismatched(subckt, "sampler_seed3", [0.5, -1.25, 2.0])
    lines = text.splitlines()
    assert lines[0] == ".subckt sampler_seed3 inp inn clk q vdd vss"
    assert lines[-1] == ".ends sampler_seed3"
    assert lines[1] == "Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={vthsigma*0.500000}"
    assert lines[2] == "Cw_tail tail vss {wirecap*cfactor}"
    assert lines[3].endswith("nfin=1 delvtrand={vthsigma*-1.250000}")
    assert lines[4].endswith("nfin=1 delvtrand={vthsigma*2.000000}")
    with pytest.raises(OffsetError, match="3 transistors"):
        sampler_offsets.mismatched(subckt, "sampler_seed3", [0.5, 1.0])


def test_the_real_sampler_gets_a_draw_on_every_device():
    subckt = sampler_offsets.sampler_subckt(SAMPLER.read_text())
    count = sampler_offsets.device_count(subckt)
    text = sampler_offsets.mismatched(subckt, "sampler_seed0", sampler_offsets.draws(0, count))
    devices = [line for line in text.splitlines() if re.match(r"(?i)^n", line)]
    assert count > 40 and len(devices) == count
    assert all("delvtrand={vthsigma*" in line and "$" not in line for line in devices)


def test_draws_are_fixed_by_their_seed():
    assert np.array_equal(sampler_offsets.draws(5, 8), sampler_offsets.draws(5, 8))
    assert not np.array_equal(sampler_offsets.draws(5, 8), sampler_offsets.draws(6, 8))


def fake_checker(shift_n, shift_p):
    def run_deck(text, folder, name):
        return {"nplain": 0.30, "nshift": 0.30 - shift_n, "pplain": 0.40, "pshift": 0.40 + shift_p}
    return run_deck


def test_delvtrand_check_passes_a_threshold_that_moves():
    shifts = sampler_offsets.delvtrand_check(Path("unused"), fake_checker(0.012, 0.012), 0.012)
    assert shifts["n"] == pytest.approx(12.0)
    assert shifts["p"] == pytest.approx(-12.0)


@pytest.mark.parametrize("shift_n, shift_p", [(0.0, 0.012), (0.012, 0.0), (0.024, 0.012)])
def test_delvtrand_check_fails_an_ignored_or_wrong_parameter(shift_n, shift_p):
    with pytest.raises(OffsetError, match="threshold"):
        sampler_offsets.delvtrand_check(Path("unused"), fake_checker(shift_n, shift_p), 0.012)


def test_delvtrand_check_fails_on_a_missing_figure():
    with pytest.raises(OffsetError, match="pshift"):
        sampler_offsets.delvtrand_check(Path("unused"), lambda text, folder, name: {"nplain": 0.3, "nshift": 0.29,
                                                                                    "pplain": 0.4}, 0.012)


def fake_bench(offsets_mv, vdd=0.7, stuck=None):
    """A run_deck that reads each sampler's level off the deck and decides against its offset."""
    level = re.compile(r"^vp(\d+) srcp\d+ 0 \{vcm\+([-0-9.]+)m\}$", re.M)

    def run_deck(text, folder, name):
        if name == "delvtrand_check":
            return fake_checker(0.012, 0.012)(text, folder, name)
        found = {int(k): 2 * float(value) for k, value in level.findall(text)}
        assert sorted(found) == list(range(len(offsets_mv)))
        figures = {f"decision_{k}": vdd if found[k] > offsets_mv[k] else 4e-6 for k in found}
        if stuck is not None:
            figures[f"decision_{stuck}"] = vdd / 2
        return figures
    return run_deck


def test_offsets_from_the_decks_known_answer(tmp_path):
    offsets = [6.3, -4.1, 3.6, 0.4, 8.0, -8.0, 2.0, -2.0]
    figures = sampler_offsets.sampler_offsets(tmp_path, fake_bench(offsets), SMALL, 0.012, 0.7, seeds=range(8))
    for k in range(4):
        assert figures[f"sampler_offset_mv_{k}"] == pytest.approx(offsets[k], abs=0.125)
    assert figures["sampler_offset_sigma_mv"] == pytest.approx(np.std(offsets, ddof=1), abs=0.1)
    assert figures["sampler_offset_seeds"] == 8


def test_an_undecided_sampler_fails(tmp_path):
    with pytest.raises(OffsetError, match="sampler 2 left q"):
        sampler_offsets.sampler_offsets(tmp_path, fake_bench([1.0] * 8, stuck=2), SMALL, 0.012, 0.7, seeds=range(8))
