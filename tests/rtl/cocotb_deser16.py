import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from model.bits import BitsError, align_payload
from model.prbs import PREAMBLE, prbs7

FLUSH_CYCLES = 8


def reference_bursts(stream, words):
    """Payload bit 0 of every burst the aligner should find, re-arming at the first 0 after each."""
    starts = []
    try:
        start = align_payload(stream)
        while True:
            end = start + 16 * words
            # the last word leaves deser16 about five cycles after its last bit
            assert end + 40 <= len(stream), "a burst ends too close to the end of the case"
            starts.append(start)
            # a leading 1 stands for the idle level, so the search begins at the first 0
            start = align_payload([1] + list(stream[end:])) + end - 1
    except BitsError:
        pass
    return starts


def faulty(stream, start):
    """The run of 1s before the closing 0 is not two bits long."""
    return start < 4 or list(stream[start - 4:start]) != [0, 1, 1, 0]


def as_words(bits):
    return [sum(int(bit) << j for j, bit in enumerate(bits[k:k + 16]))
            for k in range(0, len(bits), 16)]


async def receive(dut, stream, words):
    """Drive stream from reset, rxd[0] first, and collect (word, first, last) until flushed."""
    stream = [int(bit) for bit in stream] + [1] * (-len(stream) % 8)
    received = []
    running = True

    async def monitor():
        while running:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if dut.word_valid.value:
                received.append((int(dut.word.value), int(dut.word_first.value),
                                 int(dut.word_last.value)))

    dut.rst_n.value = 0
    dut.rxd.value = 0
    dut.burst_words.value = words
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    task = cocotb.start_soon(monitor())
    for k in range(0, len(stream), 8):
        dut.rxd.value = sum(bit << j for j, bit in enumerate(stream[k:k + 8]))
        await FallingEdge(dut.clk)
    dut.rxd.value = 0xFF
    await ClockCycles(dut.clk, FLUSH_CYCLES)
    running = False
    await task
    await FallingEdge(dut.clk)
    return received, stream + [1] * (8 * FLUSH_CYCLES)


def expected(stream, words):
    starts = reference_bursts(stream, words)
    result = []
    for start in starts:
        burst = as_words(stream[start:start + 16 * words])
        for k, word in enumerate(burst):
            result.append((word, int(k == 0), int(k == words - 1)))
    return result, sum(faulty(stream, start) for start in starts)


async def check(dut, stream, words, label=""):
    received, driven = await receive(dut, stream, words)
    words_expected, faults = expected(driven, words)
    assert received == words_expected, f"{label}: words differ from align_payload's"
    assert int(dut.preamble_faults.value) == min(faults, 255), f"{label}: preamble faults"
    return received


def start_clock(dut):
    Clock(dut.clk, 572, unit="ps").start()


def payload(seed, words):
    return list(prbs7(seed, 16 * words))


@cocotb.test()
async def single_preamble_events(dut):
    start_clock(dut)
    generator = random.Random(7)
    heads = {"zero": [0, 1, 1, 0, 1, 0, 0, 1], "one": [1, 1, 0, 1, 1, 0, 0, 1]}
    for event in ("double", "skip", "misread"):
        for bit in range(8):
            for head, first_bits in heads.items():
                preamble = list(PREAMBLE)
                if event == "double":
                    preamble = preamble[:bit + 1] + preamble[bit:]
                elif event == "skip":
                    preamble = preamble[:bit] + preamble[bit + 1:]
                else:
                    preamble[bit] ^= 1
                words = generator.randint(1, 6)
                data = first_bits + [generator.randint(0, 1) for _ in range(16 * words)]
                stream = ([1] * generator.randint(1, 16) + preamble + data
                          + [1] * (16 * words + 8))

                received = await check(dut, stream, words, f"{event} {bit} {head}")
                start = align_payload(stream)
                assert received[0][0] == as_words(stream[start:start + 16])[0]


@cocotb.test()
async def random_streams(dut):
    start_clock(dut)
    generator = random.Random(11)
    for trial in range(40):
        words = generator.randint(1, 15)
        # random data holds many 0-to-1 transitions, so the first burst may start anywhere
        ones = generator.choice([0.3, 0.5, 0.7])
        stream = ([generator.randint(0, 1) for _ in range(generator.randint(0, 12))]
                  + [int(generator.random() < ones) for _ in range(generator.randint(40, 300))]
                  + [1] * (16 * words + 24))
        await check(dut, stream, words, f"trial {trial}")


@cocotb.test()
async def every_place_in_the_word(dut):
    start_clock(dut)
    for words in (1, 8, 15):
        for place in range(16):
            data = payload(0x7F, words)
            stream = [1] * (8 + place) + list(PREAMBLE) + data + [1] * 24

            received = await check(dut, stream, words, f"place {place}")
            assert align_payload(stream) == 16 + place
            assert [word for word, _, _ in received] == as_words(data)


@cocotb.test()
async def back_to_back_bursts(dut):
    start_clock(dut)
    for gap in (0, 1, 2, 4):
        for words in (1, 2, 8):
            bursts = [payload(seed, words) for seed in (0x7F, 0x15, 0x6A, 0x01, 0x40)]
            stream = [1] * 5
            for data in bursts:
                stream += list(PREAMBLE) + data + [1] * gap
            stream += [1] * 24

            received = await check(dut, stream, words, f"gap {gap} words {words}")
            assert [word for word, _, _ in received] == sum((as_words(data) for data in bursts), [])
            assert sum(first for _, first, _ in received) == len(bursts)
            assert sum(last for _, _, last in received) == len(bursts)


@cocotb.test()
async def preamble_fault_count(dut):
    start_clock(dut)
    good = list(PREAMBLE)
    short = [0, 0, 0, 0, 0, 0, 1, 0]
    long = [0, 0, 0, 0, 0, 1, 1, 1, 0]
    data = payload(0x7F, 2)
    stream = [1] * 3
    for preamble in (good, short, good, long, short, good):
        stream += preamble + data + [1] * 6
    stream += [1] * 24

    received = await check(dut, stream, 2, "faults")
    assert int(dut.preamble_faults.value) == 3
    assert [word for word, _, _ in received] == as_words(data) * 6


@cocotb.test()
async def preamble_fault_saturation(dut):
    start_clock(dut)
    short = [0, 0, 0, 0, 0, 0, 1, 0]
    stream = [1] * 3
    for _ in range(260):
        stream += short + [1] * 16 + [1] * 2
    stream += [1] * 24

    await check(dut, stream, 1, "saturation")
    assert int(dut.preamble_faults.value) == 255


@cocotb.test()
async def rearm_after_burst(dut):
    start_clock(dut)
    # the payload holds the preamble's pattern, which must not realign a burst in progress
    data = (list(PREAMBLE) * 2 + [1] * 16) * 2
    second = payload(0x2B, 4)
    cases = {
        "zeros before idle": [0, 0, 0, 1, 1, 1] + list(PREAMBLE) + data
        + [1] * 3 + list(PREAMBLE) + second,
        "no idle between": [1] * 2 + list(PREAMBLE) + data + [0] * 3 + [0, 1, 1, 0] + second,
        "long idle between": [1] + list(PREAMBLE) + data + [1] * 20 + list(PREAMBLE) + second,
    }
    for label, stream in cases.items():
        received = await check(dut, stream + [1] * 40, 4, label)
        assert [word for word, _, _ in received] == as_words(data) + as_words(second), label


@cocotb.test()
async def outputs_known_after_reset(dut):
    start_clock(dut)
    dut.rst_n.value = 0
    dut.rxd.value = 0
    dut.burst_words.value = 8
    await ClockCycles(dut.clk, 2)
    await ReadOnly()
    for output in (dut.word, dut.word_valid, dut.word_first, dut.word_last, dut.preamble_faults):
        assert output.value.is_resolvable, f"{output._name} is unknown in reset"
        assert int(output.value) == 0
