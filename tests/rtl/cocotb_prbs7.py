import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from model.bits import compare
from model.prbs import prbs7


def as_words(bits):
    bits = [int(bit) for bit in bits] + [0] * (-len(bits) % 16)
    return [sum(bit << j for j, bit in enumerate(bits[k:k + 16])) for k in range(0, len(bits), 16)]


async def start(dut, seed=0x7F, check_bits=127):
    Clock(dut.clk, 1143, unit="ps", period_high=571).start()
    dut.rst_n.value = 0
    dut.seed.value = seed
    dut.check_bits.value = check_bits
    dut.word.value = 0
    dut.word_valid.value = 0
    dut.word_first.value = 0
    dut.word_last.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def results(dut, log):
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.done.value:
            log.append((int(dut.errors.value), int(dut.bits_checked.value)))


async def send(dut, words, gaps=None, last=True):
    """One burst of 16-bit words, with gaps[k] idle cycles before word k."""
    for k, word in enumerate(words):
        for _ in range(gaps[k] if gaps else 0):
            dut.word_valid.value = 0
            await FallingEdge(dut.clk)
        dut.word.value = word
        dut.word_valid.value = 1
        dut.word_first.value = int(k == 0)
        dut.word_last.value = int(last and k == len(words) - 1)
        await FallingEdge(dut.clk)
    dut.word_valid.value = 0
    dut.word_first.value = 0
    dut.word_last.value = 0


async def check(dut, log, bits, seed, check_bits, gaps=None):
    count = len(log)
    await send(dut, as_words(bits), gaps)
    await ClockCycles(dut.clk, 6)
    await FallingEdge(dut.clk)
    assert len(log) == count + 1, "one done pulse per burst"
    # the received burst is the whole payload the words carry
    reference = compare(list(bits) + [0] * (-len(bits) % 16), prbs7(seed, check_bits))
    assert log[-1] == tuple(reference), f"seed {seed:#x}, {check_bits} bits"
    return log[-1]


@cocotb.test()
async def clean_burst(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))

    assert await check(dut, log, prbs7(0x7F, 128), 0x7F, 127) == (0, 127)


@cocotb.test()
async def one_flipped_bit(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))
    for place in (0, 1, 15, 16, 63, 100, 126):
        bits = prbs7(0x7F, 128)
        bits[place] ^= 1
        assert await check(dut, log, bits, 0x7F, 127) == (1, 127), f"bit {place}"

    # a bit past check_bits is not compared
    bits = prbs7(0x7F, 128)
    bits[127] ^= 1
    assert await check(dut, log, bits, 0x7F, 127) == (0, 127)


@cocotb.test()
async def wrong_seed(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))

    errors, checked = await check(dut, log, prbs7(0x3C, 128), 0x7F, 127)
    assert checked == 127
    assert errors > 40


@cocotb.test()
async def seeds_lengths_and_gaps(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))
    generator = random.Random(5)
    for _ in range(30):
        seed = generator.randint(1, 127)
        check_bits = generator.randint(1, 255)
        words = generator.randint(1, 15)
        bits = prbs7(seed, 16 * words)
        for place in generator.sample(range(16 * words), generator.randint(0, 4)):
            bits[place] ^= 1
        gaps = [generator.choice([0, 0, 0, 1, 3]) for _ in range(words)]
        dut.seed.value = seed
        dut.check_bits.value = check_bits
        await check(dut, log, bits, seed, check_bits, gaps)


@cocotb.test()
async def short_burst_counts_missing_bits(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))

    assert await check(dut, log, prbs7(0x7F, 64), 0x7F, 127) == (63, 64)


@cocotb.test()
async def burst_without_last_word(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))

    bits = prbs7(0x7F, 128)
    bits[5] ^= 1
    await send(dut, as_words(bits)[:5], last=False)
    await ClockCycles(dut.clk, 6)
    assert log == []

    # the next first word starts the count again
    await FallingEdge(dut.clk)
    assert await check(dut, log, prbs7(0x7F, 128), 0x7F, 127) == (0, 127)


@cocotb.test()
async def back_to_back_bursts(dut):
    await start(dut)
    log = []
    cocotb.start_soon(results(dut, log))

    first = prbs7(0x7F, 128)
    second = prbs7(0x7F, 128)
    second[[3, 50, 90]] ^= 1
    await send(dut, as_words(first))
    await send(dut, as_words(second))
    await ClockCycles(dut.clk, 6)
    await FallingEdge(dut.clk)
    assert log == [(0, 127), (3, 127)]


@cocotb.test()
async def outputs_known_after_reset(dut):
    await start(dut)
    await ReadOnly()
    for output in (dut.errors, dut.bits_checked, dut.done):
        assert output.value.is_resolvable, f"{output._name} is unknown after reset"
        assert int(output.value) == 0
