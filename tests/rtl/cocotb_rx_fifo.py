import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

DEPTH = 8


def clock(signal, period):
    return Clock(signal, period, unit="ps", period_high=period // 2)


async def reset(dut):
    dut.write_rst_n.value = 0
    dut.read_rst_n.value = 0
    dut.write_valid.value = 0
    dut.write_data.value = 0
    await Timer(5000, unit="ps")
    await FallingEdge(dut.write_clk)
    dut.write_rst_n.value = 1
    await FallingEdge(dut.read_clk)
    dut.read_rst_n.value = 1


async def collect(dut, received):
    while True:
        await RisingEdge(dut.read_clk)
        await ReadOnly()
        if dut.read_valid.value:
            received.append(int(dut.read_data.value))


async def write(dut, values, pattern):
    """Offer each value on the write cycles that pattern marks."""
    values = list(values)
    for due in pattern:
        await FallingEdge(dut.write_clk)
        dut.write_valid.value = int(bool(due and values))
        if due and values:
            dut.write_data.value = values.pop(0)
    await FallingEdge(dut.write_clk)
    dut.write_valid.value = 0


async def run(dut, write_period, read_period, values, pattern, settle=40):
    clock(dut.write_clk, write_period).start()
    clock(dut.read_clk, read_period).start()
    await reset(dut)
    received = []
    cocotb.start_soon(collect(dut, received))
    await write(dut, values, pattern)
    await ClockCycles(dut.read_clk, settle)
    return received


def data(count, seed):
    generator = random.Random(seed)
    return [generator.getrandbits(18) for _ in range(count)]


@cocotb.test()
async def word_rate_fast_write_clock(dut):
    values = data(300, 1)
    # one word every other clk_rx cycle, as deser16 gives them
    received = await run(dut, 571, 1143, values, [1, 0] * 400)

    assert received == values
    assert int(dut.overflow.value) == 0
    assert int(dut.read_overflow.value) == 0


@cocotb.test()
async def slow_write_clock(dut):
    values = data(200, 2)
    received = await run(dut, 1143, 571, values, [1] * 400)

    assert received == values
    assert int(dut.overflow.value) == 0


@cocotb.test()
async def random_gaps_both_ratios(dut):
    generator = random.Random(3)
    values = data(250, 3)
    # at most one word every other cycle, as from deser16, so the reader keeps up
    pattern = sum(([int(generator.random() < 0.7), 0] for _ in range(1000)), [])
    received = await run(dut, 571, 1143, values, pattern)

    assert received == values
    assert int(dut.overflow.value) == 0


@cocotb.test()
async def random_gaps_reverse_ratio(dut):
    generator = random.Random(4)
    values = data(250, 4)
    pattern = [int(generator.random() < 0.8) for _ in range(2000)]
    received = await run(dut, 1143, 573, values, pattern)

    assert received == values
    assert int(dut.overflow.value) == 0


@cocotb.test()
async def overflow_when_written_too_fast(dut):
    values = list(range(100))
    received = await run(dut, 571, 1143, values, [1] * 200)

    assert int(dut.overflow.value) == 1
    assert int(dut.read_overflow.value) == 1
    # the words that were taken come out in order, and the first DEPTH are never dropped
    assert received == sorted(set(received))
    assert received[:DEPTH] == values[:DEPTH]
    assert len(received) < len(values)


@cocotb.test()
async def eight_entries_with_the_reader_stopped(dut):
    write_clock = clock(dut.write_clk, 571)
    read_clock = clock(dut.read_clk, 1143)
    write_clock.start()
    read_clock.start()
    await reset(dut)
    received = []
    cocotb.start_soon(collect(dut, received))
    await ClockCycles(dut.read_clk, 4)
    read_clock.stop()

    values = data(DEPTH + 1, 5)
    await write(dut, values[:DEPTH], [1] * DEPTH)
    await ClockCycles(dut.write_clk, 4)
    assert int(dut.overflow.value) == 0

    await write(dut, values[DEPTH:], [1])
    await ClockCycles(dut.write_clk, 2)
    assert int(dut.overflow.value) == 1

    read_clock.start()
    await ClockCycles(dut.read_clk, 20)
    assert received == values[:DEPTH]
    assert int(dut.read_overflow.value) == 1


@cocotb.test()
async def outputs_known_after_reset(dut):
    clock(dut.write_clk, 571).start()
    clock(dut.read_clk, 1143).start()
    dut.write_rst_n.value = 0
    dut.read_rst_n.value = 0
    dut.write_valid.value = 0
    dut.write_data.value = 0
    await ClockCycles(dut.read_clk, 2)
    await ReadOnly()
    for output in (dut.overflow, dut.read_data, dut.read_valid, dut.read_overflow):
        assert output.value.is_resolvable, f"{output._name} is unknown in reset"
        assert int(output.value) == 0
