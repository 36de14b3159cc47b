import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.clock_trim import TrainingError, _longest_run, arc_midpoint, range_midpoint

POSITIONS = 32
VREF_CODES = 64
NOMINAL_VREF = 32
BURST_CYCLES = 4
# at the end of a scan the next setting is out two cycles after the one that takes burst_done
SETTLE_CYCLES = 2
TIMEOUT_CYCLES = 20
EDGE_WINDOW = 8


def reference(passing):
    """The model's train() on a passing function: position, Vref code, and every setting used."""
    settings = [(place, NOMINAL_VREF) for place in range(POSITIONS)]
    try:
        place = arc_midpoint([passing(*setting) for setting in settings])
        codes = [(place, code) for code in range(VREF_CODES)]
        settings += codes
        vref = range_midpoint([passing(*setting) for setting in codes])
        places = [(place, vref) for place in range(POSITIONS)]
        settings += places
        return arc_midpoint([passing(*setting) for setting in places]), vref, settings
    except TrainingError:
        return None, None, settings


def edges(passing, vref):
    """First and last position of the longest passing arc at one Vref code."""
    start, length = _longest_run([passing(place, vref) for place in range(POSITIONS)], circular=True)
    return start % POSITIONS, (start + length - 1) % POSITIONS


def tracking_reference(passing, low, high, vref):
    """The tracking step from the edges low and high: position, Vref code, settings, fell back."""
    low_window = [((low - 4 + index) % POSITIONS, vref) for index in range(EDGE_WINDOW)]
    settings = list(low_window)
    trailing = 0
    for setting in low_window:
        trailing = trailing + 1 if passing(*setting) else 0
    if 0 < trailing < EDGE_WINDOW:
        low = (low + 4 - trailing) % POSITIONS
        high_window = [((high - 3 + index) % POSITIONS, vref) for index in range(EDGE_WINDOW)]
        settings += high_window
        leading = 0
        while leading < EDGE_WINDOW and passing(*high_window[leading]):
            leading += 1
        if 0 < leading < EDGE_WINDOW:
            high = (high + leading - 4) % POSITIONS
            return (low + ((high - low) % POSITIONS) // 2) % POSITIONS, vref, settings, False
    position, vref, searched = reference(passing)
    return position, vref, settings + searched, True


def window(positions=range(POSITIONS), codes=range(VREF_CODES)):
    positions, codes = set(positions), set(codes)
    return lambda place, code: place in positions and code in codes


async def start_trainer(dut):
    Clock(dut.clk, 1143, unit="ps", period_high=571).start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.track.value = 0
    dut.burst_done.value = 0
    dut.burst_errors.value = 0
    dut.burst_timeout.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def train(dut, passing, answered=None, errors=17, tracking=False):
    """Answer each training burst by its setting until the trainer stops; a time-out follows
    the last answered burst when answered is given."""
    pulse = dut.track if tracking else dut.start
    pulse.value = 1
    await FallingEdge(dut.clk)
    pulse.value = 0
    assert dut.busy.value == 1

    settings = []
    limit = POSITIONS + VREF_CODES + POSITIONS + (2 * EDGE_WINDOW if tracking else 0)
    while dut.busy.value:
        assert len(settings) <= limit, "trainer never stops"
        setting = (int(dut.position.value), int(dut.vref_code.value))
        if answered is not None and len(settings) == answered:
            await ClockCycles(dut.clk, TIMEOUT_CYCLES, rising=False)
            dut.burst_timeout.value = 1
            await FallingEdge(dut.clk)
            dut.burst_timeout.value = 0
            await ClockCycles(dut.clk, 2, rising=False)
            break
        for _ in range(BURST_CYCLES):
            await FallingEdge(dut.clk)
            # settings change between bursts only
            assert (int(dut.position.value), int(dut.vref_code.value)) == setting
        settings.append(setting)
        dut.burst_errors.value = 0 if passing(*setting) else errors
        dut.burst_done.value = 1
        await FallingEdge(dut.clk)
        dut.burst_done.value = 0
        dut.burst_errors.value = 0xFF
        await ClockCycles(dut.clk, SETTLE_CYCLES, rising=False)
    return settings


async def check(dut, passing, label):
    settings = await train(dut, passing)
    position, vref, expected_settings = reference(passing)

    assert settings == expected_settings, f"{label}: settings scanned"
    assert dut.busy.value == 0
    if position is None:
        assert (dut.done.value, dut.fail.value) == (0, 1), f"{label}: should fail"
    else:
        assert (dut.done.value, dut.fail.value) == (1, 0), f"{label}: should pass"
        assert int(dut.trained_position.value) == position, f"{label}: position"
        assert int(dut.trained_vref.value) == vref, f"{label}: Vref"
        assert int(dut.position.value) == position
        assert int(dut.vref_code.value) == vref
    return position, vref


def arc(centre, half_width):
    return [(centre + offset) % POSITIONS for offset in range(-half_width, half_width + 1)]


@cocotb.test()
async def eye_at_position_zero(dut):
    await start_trainer(dut)
    assert await check(dut, window(arc(0, 6), range(20, 45)), "centre 0") == (0, 32)


@cocotb.test()
async def eye_at_position_31(dut):
    await start_trainer(dut)
    assert await check(dut, window(arc(31, 5), range(10, 41)), "centre 31") == (31, 25)


@cocotb.test()
async def eye_at_position_4(dut):
    await start_trainer(dut)
    passing = window(list(range(0, 15)) + list(range(26, 32)), range(24, 40))
    assert await check(dut, passing, "centre 4") == (4, 31)


@cocotb.test()
async def even_arc_takes_lower_middle(dut):
    await start_trainer(dut)
    passing = window(list(range(28, 32)) + [0, 1], range(30, 34))
    assert await check(dut, passing, "even arc") == (30, 31)


@cocotb.test()
async def equal_arcs_take_the_first(dut):
    await start_trainer(dut)
    passing = window([*range(3, 8), *range(18, 23)], range(30, 35))
    assert await check(dut, passing, "equal arcs") == (5, 32)
    # the arc through position 0 is found second on the circle, so it loses the tie
    passing = window([*range(28, 32), 0, *range(10, 15)], range(30, 35))
    assert await check(dut, passing, "equal arcs with a wrap") == (12, 32)


@cocotb.test()
async def all_positions_pass(dut):
    await start_trainer(dut)
    assert await check(dut, window(codes=range(5, 60)), "all positions") == (0, 32)


@cocotb.test()
async def no_position_passes(dut):
    await start_trainer(dut)
    settings = await train(dut, window(positions=[]))

    assert len(settings) == POSITIONS
    assert (dut.busy.value, dut.done.value, dut.fail.value) == (0, 0, 1)
    assert (int(dut.trained_position.value), int(dut.trained_vref.value)) == (0, NOMINAL_VREF)


@cocotb.test()
async def vref_range_at_the_edges(dut):
    await start_trainer(dut)
    # code 32 passes in every case, as the first scan needs
    for codes, vref in ((range(0, 40), 19), (range(0, 64), 31), (range(28, 64), 45),
                        ([*range(0, 6), 32, *range(50, 64)], 56), ([*range(0, 14), 32], 6)):
        passing = window(arc(12, 3), codes)
        assert await check(dut, passing, f"codes {codes}") == (12, vref)


@cocotb.test()
async def burst_time_out(dut):
    await start_trainer(dut)
    passing = window(arc(9, 4), range(20, 44))
    for answered in (0, 17, 40, 100):
        settings = await train(dut, passing, answered=answered)

        assert len(settings) == answered
        assert (dut.busy.value, dut.done.value, dut.fail.value) == (0, 0, 1)

    # a later start trains from scratch
    assert await check(dut, passing, "after time-out") == (9, 31)


@cocotb.test()
async def random_maps(dut):
    await start_trainer(dut)
    generator = random.Random(9)
    for trial in range(40):
        density = generator.choice([0.2, 0.5, 0.8, 0.95])
        table = [[generator.random() < density for _ in range(VREF_CODES)]
                 for _ in range(POSITIONS)]
        await check(dut, lambda place, code: table[place][code], f"trial {trial}")


async def check_tracking(dut, trained_passing, passing, label):
    """Train on one map, then run the tracking step on another and compare with the reference."""
    trained_position, trained_vref = await check(dut, trained_passing, f"{label}: training")
    low, high = edges(trained_passing, trained_vref)
    settings = await train(dut, passing, tracking=True)
    position, vref, expected_settings, fell_back = tracking_reference(passing, low, high, trained_vref)

    assert settings == expected_settings, f"{label}: settings read"
    assert dut.busy.value == 0
    assert int(dut.fell_back.value) == fell_back, f"{label}: fall-back"
    if position is None:
        assert (dut.done.value, dut.fail.value) == (0, 1), f"{label}: should fail"
        assert int(dut.trained_position.value) == trained_position
        assert int(dut.trained_vref.value) == trained_vref
    else:
        assert (dut.done.value, dut.fail.value) == (1, 0), f"{label}: should pass"
        assert int(dut.trained_position.value) == position, f"{label}: position"
        assert int(dut.trained_vref.value) == vref, f"{label}: Vref"
        assert (int(dut.position.value), int(dut.vref_code.value)) == (position, vref)
    return position, fell_back


@cocotb.test()
async def tracking_follows_small_moves(dut):
    await start_trainer(dut)
    codes = range(20, 45)
    for shift in (0, 1, -1, 2, -2, 3, -3):
        for centre in (12, 0, 30):
            label = f"centre {centre} moved by {shift}"
            moved = (centre + shift) % POSITIONS
            assert await check_tracking(dut, window(arc(centre, 5), codes), window(arc(moved, 5), codes),
                                        label) == (moved, False), label


@cocotb.test()
async def tracking_follows_a_moved_edge(dut):
    await start_trainer(dut)
    codes = range(20, 45)
    # one edge moves, the centre moves by half of it, the lower middle taken
    assert await check_tracking(dut, window(arc(12, 5), codes), window(range(7, 20), codes), "wider") == (13, False)
    assert await check_tracking(dut, window(arc(12, 5), codes), window(range(9, 18), codes), "narrower") == (13, False)


@cocotb.test()
async def tracking_falls_back_to_the_search(dut):
    await start_trainer(dut)
    codes = range(20, 45)
    assert await check_tracking(dut, window(arc(12, 5), codes), window(arc(20, 5), codes), "moved by 8") == (20, True)
    assert await check_tracking(dut, window(arc(12, 5), codes), window(arc(8, 5), codes), "moved by -4") == (8, True)
    assert await check_tracking(dut, window(arc(12, 5), codes), window(codes=codes), "all pass") == (0, True)
    assert await check_tracking(dut, window(arc(12, 5), codes), window(positions=[]), "none pass") == (None, True)


@cocotb.test()
async def tracking_burst_time_out(dut):
    await start_trainer(dut)
    passing = window(arc(9, 4), range(20, 44))
    assert await check(dut, passing, "training") == (9, 31)
    for answered in (0, 5, 12):
        settings = await train(dut, passing, answered=answered, tracking=True)
        assert len(settings) == answered
        assert (dut.busy.value, dut.done.value, dut.fail.value) == (0, 0, 1)
        assert (int(dut.trained_position.value), int(dut.trained_vref.value)) == (9, 31)
        assert (int(dut.position.value), int(dut.vref_code.value)) == (9, 31)


@cocotb.test()
async def tracking_random_maps(dut):
    await start_trainer(dut)
    generator = random.Random(11)
    for trial in range(40):
        centre, half_width = generator.randrange(POSITIONS), generator.randrange(2, 9)
        low, high = generator.randrange(10, 30), generator.randrange(34, 54)
        trained = window(arc(centre, half_width), range(low, high))
        moved = arc((centre + generator.randrange(-5, 6)) % POSITIONS, half_width + generator.randrange(-1, 2))
        noise = {generator.randrange(POSITIONS) for _ in range(generator.choice([0, 0, 2]))}
        passing = window(set(moved) ^ noise, range(low, high))
        await check_tracking(dut, trained, passing, f"trial {trial}")


@cocotb.test()
async def outputs_known_after_reset(dut):
    await start_trainer(dut)
    values = {dut.position: 0, dut.vref_code: NOMINAL_VREF, dut.busy: 0, dut.done: 0,
              dut.fail: 0, dut.fell_back: 0, dut.trained_position: 0, dut.trained_vref: NOMINAL_VREF}
    for output, value in values.items():
        assert output.value.is_resolvable, f"{output._name} is unknown after reset"
        assert int(output.value) == value
