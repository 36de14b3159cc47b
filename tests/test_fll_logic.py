import shutil
from pathlib import Path

import numpy as np
import pytest

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge

from bench.fll_tb.ring_clock import CONTROL_PERIOD, RingClock, largest_dither_step, mean_error_ppm, settle_cycle
from model.ring_frequency import curve_from_figures

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCHES = ROOT / "bench" / "fll_tb"

LSB_PPM = 700.0
SUPPLY_PPM_PER_MV = 100.0
START_CYCLE = 16
WINDOW = 8192
LOCK_LIMIT_CYCLES = round(50e-6 / CONTROL_PERIOD)


def ring(code_3g5, lsb_ppm=LSB_PPM):
    """Synthetic ring: a straight line through 3.5 GHz at code_3g5, given as the ring deck's figures."""
    figures = {f"ring_freq_{code}_ghz": 3.5 * (1 + lsb_ppm * 1e-6 * (code - code_3g5)) for code in (200, 512, 820, 1023)}
    figures["ring_code_3g5"] = code_3g5
    return curve_from_figures(figures, 0.70, supply_ppm_per_mv=SUPPLY_PPM_PER_MV)


async def reset_and_start(dut, start="start"):
    getattr(dut, start).value = 0
    dut.rst_n.value = 0
    for cycle in range(START_CYCLE + 2):
        await FallingEdge(dut.clk_ctrl)
        if cycle == 8:
            dut.rst_n.value = 1
        getattr(dut, start).value = int(cycle == START_CYCLE)


async def run_with_start(dut, clock, cycles, start="start"):
    running = cocotb.start_soon(clock.run(cycles))
    await reset_and_start(dut, start)
    await running


def first_cycle(flags):
    return flags.index(1) if 1 in flags else None


# cocotb cases, run by the pytest functions at the end of this file

@cocotb.test()
async def lock_at_mid_range(dut):
    dut.hold.value = 0
    clock = RingClock(dut, ring(512.37))
    await run_with_start(dut, clock, START_CYCLE + LOCK_LIMIT_CYCLES + WINDOW)

    assert clock.locks[-1] == 1 and clock.fails[-1] == 0 and int(dut.busy.value) == 0
    assert abs(clock.codes[-1] / 64 - 512.37) < 0.5
    settled = settle_cycle(clock, START_CYCLE, 300)
    assert settled is not None and settled - START_CYCLE < LOCK_LIMIT_CYCLES
    assert abs(mean_error_ppm(clock, len(clock.frequencies) - WINDOW, WINDOW)) < 100
    assert largest_dither_step(clock) <= 3


async def saturate(dut, code_3g5):
    dut.hold.value = 0
    clock = RingClock(dut, ring(code_3g5))
    await run_with_start(dut, clock, START_CYCLE + 8000)
    assert clock.fails[-1] == 1 and clock.locks[-1] == 0 and int(dut.busy.value) == 0
    assert 1 not in clock.locks
    assert largest_dither_step(clock) <= 3
    return clock


@cocotb.test()
async def search_saturates_at_top(dut):
    clock = await saturate(dut, 1100.0)
    failed = first_cycle(clock.fails)
    assert clock.codes[-1] >> 6 == 1023
    assert min(clock.dac_codes[failed:]) >= 1020


@cocotb.test()
async def search_saturates_at_bottom(dut):
    clock = await saturate(dut, -60.0)
    failed = first_cycle(clock.fails)
    assert clock.codes[-1] >> 6 == 0
    assert max(clock.dac_codes[failed:]) <= 3


async def track_into_the_end(dut, code_3g5, supply_step, end_code):
    """Lock near one end, then move the supply so that the ring needs a code beyond it."""
    dut.hold.value = 0
    clock = RingClock(dut, ring(code_3g5))
    running = cocotb.start_soon(clock.run(START_CYCLE + LOCK_LIMIT_CYCLES + 5 * WINDOW))
    await reset_and_start(dut)
    await First(RisingEdge(dut.lock), RisingEdge(dut.fail))
    assert int(dut.fail.value) == 0, "failed before lock"
    await FallingEdge(dut.clk_ctrl)
    stepped = len(clock.frequencies)
    clock.vdd += supply_step
    await running

    assert clock.fails[-1] == 1 and clock.locks[-1] == 0
    # the loop's code sat at the end of its range for a whole window before it gave up
    failed = first_cycle(clock.fails)
    assert clock.codes[stepped:failed].count(end_code) >= WINDOW
    assert largest_dither_step(clock) <= 3
    return clock, stepped


@cocotb.test()
async def tracking_saturates_at_top(dut):
    clock, stepped = await track_into_the_end(dut, 1021.6, -0.040, 0xFFFF)
    assert min(clock.dac_codes[stepped:]) >= 1019
    assert 1023 in clock.dac_codes[stepped:]


@cocotb.test()
async def tracking_saturates_at_bottom(dut):
    clock, stepped = await track_into_the_end(dut, 1.4, 0.040, 0x0000)
    assert max(clock.dac_codes[stepped:]) <= 4
    assert 0 in clock.dac_codes[stepped:]


HOLD_HALF_PERIOD = round(2e-6 / CONTROL_PERIOD)


@cocotb.test()
async def reads_closer_than_a_window(dut):
    """hold toggles every 2 us, and the ring runs 2% fast while it is high, as if realigned.

    Windows accumulate idle time only, so the loop still locks onto the free ring, and after lock
    it follows a supply step of -5 mV (-500 ppm) back within 300 ppm.
    """
    def hold_at(cycle):
        return (cycle // HOLD_HALF_PERIOD) % 2 if cycle >= START_CYCLE + 2 else 0

    def held(cycle):
        return 1.02 if hold_at(cycle) else 1.0

    clock = RingClock(dut, ring(512.37), disturbance=held)
    lock_limit = START_CYCLE + 2 * LOCK_LIMIT_CYCLES
    step_cycle = lock_limit + WINDOW
    cycles = step_cycle + 6 * WINDOW

    dut.hold.value = 0
    running = cocotb.start_soon(clock.run(cycles))
    await reset_and_start(dut)
    events = sorted(set(range(HOLD_HALF_PERIOD, cycles, HOLD_HALF_PERIOD)) | {step_cycle})
    cycle = START_CYCLE + 1
    for event in events:
        await ClockCycles(dut.clk_ctrl, event - cycle, rising=False)
        cycle = event
        dut.hold.value = hold_at(cycle)
        if cycle == step_cycle:
            clock.vdd -= 0.005
    await running

    locked = first_cycle(clock.locks)
    assert locked is not None and locked < lock_limit, "no lock with hold toggling every 2 us"
    assert all(clock.locks[locked:]) and not any(clock.fails)
    before_step = mean_error_ppm(clock, step_cycle - WINDOW, WINDOW)
    assert abs(before_step) < 100
    assert abs(mean_error_ppm(clock, step_cycle, 256)) > 400
    # the code moved after the step, so windows still end between reads
    assert len(set(clock.codes[step_cycle:])) > 1
    assert settle_cycle(clock, step_cycle, 300) is not None
    assert abs(mean_error_ppm(clock, cycles - WINDOW, WINDOW)) < 150


def mash_reference(codes):
    """MASH 1-1 on the six fraction bits, added to the integer code and clamped to 0..1023."""
    first = second = carry_last = 0
    dac_codes = []
    for code in codes:
        first += code & 63
        first_carry, first = first >> 6, first & 63
        second += first
        second_carry, second = second >> 6, second & 63
        dither = first_carry + second_carry - carry_last
        carry_last = second_carry
        dac_codes.append(min(max((code >> 6) + dither, 0), 1023))
    return dac_codes


@cocotb.test()
async def mash_matches_reference_and_clamps(dut):
    cocotb.start_soon(Clock(dut.clk, 1142, unit="ps").start())
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.code.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    for code in (0x8000 + 21, 0xFFFF, 0xFFC1, 0x0001, 0x003F, 0x4000 + 63):
        cycles = 4096
        sent, seen = [], []
        # accumulators restart from zero on each code
        dut.enable.value = 0
        await FallingEdge(dut.clk)
        dut.enable.value = 1
        for _ in range(cycles + 1):
            dut.code.value = code
            await FallingEdge(dut.clk)
            sent.append(code)
            seen.append(int(dut.dac_code.value))
        assert seen == mash_reference(sent), f"code {code:#06x}"
        assert max(np.abs(np.diff(seen))) <= 3
        integer, fraction = code >> 6, (code & 63) / 64
        assert set(seen) <= set(range(max(integer - 1, 0), min(integer + 2, 1023) + 1))
        if 1 <= integer <= 1021:
            assert np.mean(seen) == pytest.approx(integer + fraction, abs=2 / cycles)


@cocotb.test()
async def failed_calibration_releases_the_bus(dut):
    """A ring too slow for 3.5 GHz at every code: cal_fail, gate_en and rx_run low, reads ignored."""
    dut.rd_expect.value = 0
    clock = RingClock(dut, ring(1100.0))
    running = cocotb.start_soon(clock.run(START_CYCLE + 8000))
    await reset_and_start(dut, start="start_calibration")
    gate_seen = 0
    for cycle in range(START_CYCLE + 2, START_CYCLE + 7990):
        await FallingEdge(dut.clk_ctrl)
        dut.rd_expect.value = int(cycle % 500 == 0)
        gate_seen |= int(dut.gate_en.value) | int(dut.rx_run.value)
    await running
    assert int(dut.cal_fail.value) == 1 and int(dut.fail.value) == 1
    assert gate_seen == 0


@cocotb.test()
async def read_after_lock_gates_and_times_out(dut):
    """After lock rx_run is high; a read with no word arms gate_en for the acquisition time-out."""
    dut.rd_expect.value = 0
    clock = RingClock(dut, ring(512.37))
    running = cocotb.start_soon(clock.run(START_CYCLE + LOCK_LIMIT_CYCLES))
    await reset_and_start(dut, start="start_calibration")
    await RisingEdge(dut.lock)
    for _ in range(4):
        await FallingEdge(dut.clk_ctrl)
    assert int(dut.rx_run.value) == 1 and int(dut.gate_en.value) == 0

    dut.rd_expect.value = 1
    await FallingEdge(dut.clk_ctrl)
    dut.rd_expect.value = 0
    gated = 0
    for _ in range(200):
        await FallingEdge(dut.clk_ctrl)
        gated += int(dut.gate_en.value)
    running.cancel()
    # 128 cycles of acquisition time-out, plus the cycle that raises the time-out
    assert gated in (129, 130)
    assert int(dut.cal_fail.value) == 0 and int(dut.lock.value) == 1


# pytest side: one Icarus build per top level, one simulation per case

CASES = {
    "fll_loop_tb": ["lock_at_mid_range", "search_saturates_at_top", "search_saturates_at_bottom",
                    "tracking_saturates_at_top", "tracking_saturates_at_bottom", "reads_closer_than_a_window"],
    "mash2": ["mash_matches_reference_and_clamps"],
    "fll_tb": ["failed_calibration_releases_the_bus", "read_after_lock_gates_and_times_out"],
}
SOURCES = {
    "fll_loop_tb": [RTL / "reset_sync.sv", RTL / "fll.sv", RTL / "mash2.sv", TESTBENCHES / "bench_clocks.sv",
                    TESTBENCHES / "fll_loop_tb.sv"],
    "mash2": [RTL / "mash2.sv"],
    "fll_tb": [RTL / "reset_sync.sv", RTL / "fll.sv", RTL / "mash2.sv", RTL / "burst_seq.sv",
               TESTBENCHES / "bench_clocks.sv", TESTBENCHES / "fll_tb.sv"],
}


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    from cocotb_tools.runner import get_runner

    folder = tmp_path_factory.mktemp("fll_logic")
    runners = {}
    for top, sources in SOURCES.items():
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel=top, build_dir=folder / top, always=True,
                     log_file=folder / f"{top}_build.log")
        runners[top] = runner
    return folder, runners


@pytest.mark.parametrize("top, case", [(top, case) for top, cases in CASES.items() for case in cases])
def test_fll_logic(builds, top, case):
    from cocotb_tools.check_results import get_results

    folder, runners = builds
    # the simulator's Python takes this process's sys.path, which holds the project and tests/
    results = runners[top].test(test_module="test_fll_logic", hdl_toplevel=top, testcase=case, seed=1,
                                build_dir=folder / top, test_dir=folder / case)
    tests, failed = get_results(results)
    assert (tests, failed) == (1, 0)
