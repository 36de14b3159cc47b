import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.clock_trim import TrainingError, arc_midpoint, range_midpoint

POSITIONS = 32
VREF_CODES = 64
NOMINAL_VREF = 32
BURST_CYCLES = 4
# at the end of a scan the next setting is out two cycles after the one that takes burst_done
SETTLE_CYCLES = 2
TIMEOUT_CYCLES = 20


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


def window(positions=range(POSITIONS), codes=range(VREF_CODES)):
    positions, codes = set(positions), set(codes)
    return lambda place, code: place in positions and code in codes


async def start_trainer(dut):
    Clock(dut.clk, 1143, unit="ps", period_high=571).start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.burst_done.value = 0
    dut.burst_errors.value = 0
    dut.burst_timeout.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def train(dut, passing, answered=None, errors=17):
    """Answer each training burst by its setting until the trainer stops; a time-out follows
    the last answered burst when answered is given."""
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    assert dut.busy.value == 1

    settings = []
    while dut.busy.value:
        assert len(settings) <= POSITIONS + VREF_CODES + POSITIONS, "trainer never stops"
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


@cocotb.test()
async def outputs_known_after_reset(dut):
    await start_trainer(dut)
    values = {dut.position: 0, dut.vref_code: NOMINAL_VREF, dut.busy: 0, dut.done: 0,
              dut.fail: 0, dut.trained_position: 0, dut.trained_vref: NOMINAL_VREF}
    for output, value in values.items():
        assert output.value.is_resolvable, f"{output._name} is unknown after reset"
        assert int(output.value) == value
