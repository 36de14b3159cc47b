from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from bench import training_bench
from bench.fll_tb.ring_clock import RingClock
from bench.logic import lane_source
from bench.logic.scan import (CROSS_ONLY, CROSS_POINTS, SCAN, SCAN_BUSY, SCAN_DONE, SCAN_FAIL, SCAN_SPACING,
                              START_SCAN, run_scan)
from model import clock_trim
from model import lane as lane_model
from model import parameters as model_parameters
from model.prbs import prbs7
from model.ring_frequency import RingCurve

CONTROL = 0x00
STATUS = 0x01
TRAINED = 0x04
CHECK_BITS = 0x07
TRAINING_TIMEOUT = 0x0B
MANUAL = 0x0E
RETRAIN_INTERVAL = 0x15
RETRAIN = 0x16

START_CALIBRATION = 1 << 0
ODT_EN = 1 << 2
MANUAL_MODE = 1 << 5
START_RETRAINING = 1 << 6

RETRAIN_DUE = 1 << 0
RETRAINING = 1 << 1
RETRAIN_FELL_BACK = 1 << 2

# clk_ctrl cycles from the start of calibration that any case may take: the lock limit of 50 us
# and a training search of 128 bursts
RUN_CYCLES = 60000
READ_SPACING = 96
READ_LEAD = 8

# the tracking step reads eight positions around each edge of the trained arc
TRACKING_BURSTS = 16
BLOCK = 1024

# the ring of the plan: 3.5 GHz near mid-code, 4.0 GHz reachable
PLAN_RING = RingCurve((200, 512, 820, 1023), (2.95e9, 3.5e9, 4.0e9, 4.3e9), 0.70)


def shifted(curve, factor):
    return RingCurve(curve.codes, tuple(frequency * factor for frequency in curve.frequencies), curve.vdd)


def lane_parameters(lock_shift_ui=0.0, **values):
    parameters = model_parameters.corner_like("tt")
    return replace(parameters, gating_lock_ui=parameters.gating_lock_ui + lock_shift_ui, **values)


class Bench:
    """macgate_ctrl around the model's ring and lane, with a controller that reads training bursts."""

    def __init__(self, dut, curve=PLAN_RING, lane=None):
        self.dut = dut
        self.ring = RingClock(dut, curve, watched=())
        self.lane = lane_parameters() if lane is None else lane
        self.reads = 0
        self.words = []
        self.settings = []
        self.edge_codes = []

    async def start(self, cycles=RUN_CYCLES):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rxd.value = 0xFF
        dut.rd_expect.value = 0
        dut.csr_addr.value = 0
        dut.csr_wdata.value = 0
        dut.csr_we.value = 0
        cocotb.start_soon(self.ring.run(cycles))
        cocotb.start_soon(self._collect_words())
        for _ in range(8):
            await RisingEdge(dut.clk_ctrl)
        dut.rst_n.value = 1
        for _ in range(8):
            await RisingEdge(dut.clk_ctrl)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ctrl)
        dut.csr_addr.value, dut.csr_wdata.value, dut.csr_we.value = address, data, 1
        await FallingEdge(dut.clk_ctrl)
        dut.csr_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ctrl)
        dut.csr_addr.value = address
        await FallingEdge(dut.clk_ctrl)
        await FallingEdge(dut.clk_ctrl)
        return int(dut.csr_rdata.value)

    async def _collect_words(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ctrl)
            if dut.word_valid.value.is_resolvable and int(dut.word_valid.value):
                self.words.append(int(dut.word.value))

    def setting(self):
        dut = self.dut
        return 16 * int(dut.phase_sel.value) + int(dut.trim.value), int(dut.vref_code.value)

    async def send(self, bits):
        """rd_expect for one clk_ctrl cycle, then the decisions on rxd, 8 on each clk_rx cycle."""
        dut = self.dut
        await FallingEdge(dut.clk_ctrl)
        dut.rd_expect.value = 1
        await FallingEdge(dut.clk_ctrl)
        dut.rd_expect.value = 0
        for _ in range(READ_LEAD):
            await FallingEdge(dut.clk_ctrl)
        for value in lane_source.rxd_words(bits):
            await RisingEdge(dut.clk_rx)
            dut.rxd.value = value
        await RisingEdge(dut.clk_rx)
        dut.rxd.value = 0xFF
        self.reads += 1

    async def read_burst_b(self):
        place, vref_code = self.setting()
        # the edge detector takes the edge path's own input stage only while edge_select is high
        selected = int(self.dut.edge_select.value)
        edge_vref_code = int(self.dut.edge_vref_code.value) if selected else vref_code
        self.settings.append((len(self.ring.frequencies), place, vref_code))
        self.edge_codes.append((vref_code, edge_vref_code, selected))
        await self.send(lane_source.burst_b_decisions(self.lane, place, vref_code, edge_vref_code))

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ctrl)

    async def calibrate(self, control=START_CALIBRATION | ODT_EN):
        """Start calibration and serve training reads until it ends, within the run's length."""
        dut = self.dut
        await self.write(CONTROL, control)

        # train_done of an earlier training clears only on the cycle after the start pulse
        await self.cycles(4)
        spent = 0
        while spent < RUN_CYCLES - 2 * READ_SPACING:
            if int(dut.cal_fail.value) or int(dut.train_done.value):
                return True
            if int(dut.fll_lock.value):
                await self.read_burst_b()
                await self.cycles(READ_SPACING)
                spent += READ_SPACING + READ_LEAD + 24
            else:
                await self.cycles(16)
                spent += 16
        return False

    async def trained(self):
        value = await self.read(TRAINED)
        return value & 0x1F, (value >> 8) & 0x3F

    async def retrain(self, reads=200, control=ODT_EN):
        """Start a retrain and serve training reads while it runs; the reads served, or None if
        it still runs after them."""
        await self.write(CONTROL, START_RETRAINING | control)
        await self.cycles(4)
        return await self.serve_retrain(reads)

    async def serve_retrain(self, reads=200):
        for served in range(reads + 1):
            if not await self.read(RETRAIN) & RETRAINING:
                return served
            if served < reads:
                await self.read_burst_b()
                await self.cycles(READ_SPACING)
        return None


class Edges:
    """clk_ctrl cycles at which internal flags of macgate_ctrl rise and fall."""

    def __init__(self, dut, names):
        self.dut = dut
        self.rises = {name: [] for name in names}
        self.falls = {name: [] for name in names}
        self.cycle = 0
        cocotb.start_soon(self._watch())

    async def _watch(self):
        last = dict.fromkeys(self.rises, 0)
        while True:
            await RisingEdge(self.dut.clk_ctrl)
            self.cycle += 1
            for name in self.rises:
                value = getattr(self.dut.dut, name).value
                value = int(value) if value.is_resolvable else 0
                if value and not last[name]:
                    self.rises[name].append(self.cycle)
                if last[name] and not value:
                    self.falls[name].append(self.cycle)
                last[name] = value


def expected_training(parameters):
    found = lane_model.train(parameters)
    return found.place, found.vref_code


@cocotb.test()
async def calibration_trains_on_the_model(dut):
    """The FLL locks on the plan's ring and the trainer finds the model's own trained setting."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.calibrate(), "calibration neither finished nor failed within the run"
    assert int(dut.cal_fail.value) == 0, "calibration failed on the plan's ring and lane"
    assert int(dut.train_done.value) == 1
    assert await bench.trained() == expected_training(bench.lane)


async def wrapped_eye(dut, lock_shift_ui, near):
    lane = lane_parameters(lock_shift_ui=lock_shift_ui)
    place, _ = expected_training(lane)
    assert place in near, f"the shifted model trains at {place}, not at one of {near}"
    bench = Bench(dut, lane=lane)
    await bench.start()
    assert await bench.calibrate()
    assert int(dut.cal_fail.value) == 0
    assert await bench.trained() == expected_training(lane)


@cocotb.test()
async def eye_centred_on_position_zero(dut):
    """The passing arc wraps through position 0 (finding R3)."""
    await wrapped_eye(dut, 12 / 32, (31, 0, 1))


@cocotb.test()
async def eye_centred_on_position_31(dut):
    """The passing arc wraps through position 31 (finding R3)."""
    await wrapped_eye(dut, 13 / 32, (30, 31, 0))


async def saturating(dut, factor, end):
    bench = Bench(dut, curve=shifted(PLAN_RING, factor))
    await bench.start()
    assert await bench.calibrate(), "calibration hung with the ring out of the DAC's range"
    assert int(dut.cal_fail.value) == 1
    failed_at = len(bench.ring.dac_codes)
    await bench.cycles(2048)
    assert int(dut.gate_en.value) == 0, "gate_en held after cal_fail"

    # the code stays at the end that the loop ran into, with no wrap to the other end
    codes = np.asarray(bench.ring.dac_codes[failed_at:])
    assert codes.size > 1000
    assert np.all(np.abs(codes - end) <= 3), f"dac_code reached {codes.min()} to {codes.max()} after cal_fail (finding R8)"


@cocotb.test()
async def ring_too_slow_at_every_code(dut):
    """The FLL saturates at the top of the DAC: cal_fail, bus released (finding R8)."""
    await saturating(dut, 0.75, 1023)


@cocotb.test()
async def ring_too_fast_at_every_code(dut):
    """The FLL saturates at the bottom of the DAC: cal_fail, bus released (finding R8)."""
    await saturating(dut, 1.5, 0)


@cocotb.test()
async def training_finds_no_passing_point(dut):
    """Every sampler offset far beyond the eye: training fails with cal_fail and a released bus."""
    lane = lane_parameters(sampler_offset_mv=(900.0, 900.0, 900.0, 900.0))
    bench = Bench(dut, lane=lane)
    await bench.start()
    assert await bench.calibrate(), "calibration hung with no passing setting"
    assert int(dut.cal_fail.value) == 1
    await bench.cycles(64)
    assert int(dut.gate_en.value) == 0


@cocotb.test()
async def reads_closer_than_one_window(dut):
    """Reads every 2 us during the search still let the FLL reach and keep lock (finding R7)."""
    bench = Bench(dut)
    await bench.start()
    await bench.write(CONTROL, START_CALIBRATION | ODT_EN)
    locked_at = None
    for cycle in range(0, 52000, 1750):
        await bench.read_burst_b()
        await bench.cycles(1750 - READ_LEAD - 24)
        if locked_at is None and int(dut.fll_lock.value):
            locked_at = cycle
        if locked_at is not None:
            assert int(dut.fll_lock.value) == 1, "lock lost between reads"
    assert locked_at is not None, "no lock with a read every 2 us"


@cocotb.test()
async def received_words_after_training(dut):
    """After training, burst B comes out of the FIFO as the PRBS7 payload, 16 bits a word."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    bench.words.clear()
    await bench.read_burst_b()
    await bench.cycles(READ_SPACING)
    payload = np.concatenate([prbs7(), [1]])
    expected = [int(payload[16 * k:16 * k + 16] @ (1 << np.arange(16))) for k in range(8)]
    assert bench.words[-8:] == expected
    status = await bench.read(STATUS)
    assert status & 1, "fll_lock clear in the status register"


@cocotb.test()
async def acquisition_timeout(dut):
    """rd_expect with no burst raises burst_timeout; the next burst is still received."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.calibrate()
    await FallingEdge(dut.clk_ctrl)
    dut.rd_expect.value = 1
    await FallingEdge(dut.clk_ctrl)
    dut.rd_expect.value = 0
    seen = False
    for _ in range(400):
        await RisingEdge(dut.clk_ctrl)
        seen = seen or bool(int(dut.burst_timeout.value))
    assert seen, "no burst_timeout without a burst"
    bench.words.clear()
    await bench.read_burst_b()
    await bench.cycles(READ_SPACING)
    assert len(bench.words) == 8


def passing_codes(parameters, place, edge_vref_code):
    """The model's passing Vref codes at one place, its edge path held at edge_vref_code."""
    return tuple(lane_model.burst_b_errors(lane_model.simulate(parameters, lane_model.lane_schedule.BURST_B_PHASE,
                                                               place, code, edge_vref_code)).errors == 0
                 for code in range(64))


@cocotb.test()
async def scan_of_a_wrapped_eye(dut):
    """bist_scan reads the arc through position 31 and 0 as one eye, and the Vref run at the trained place."""
    lane = lane_parameters(lock_shift_ui=12 / 32)
    bench = Bench(dut, lane=lane)
    await bench.start(RUN_CYCLES + 160 * 240)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    place, vref_code = await bench.trained()

    # the model's own passing settings, searched as the trainer searches them
    arc_start, arc_length = clock_trim._longest_run(lane_model.passing_places(
        lane, vref_code, lane_model.lane_schedule.BURST_B_PHASE), circular=True)
    run_bottom, run_length = clock_trim._longest_run(passing_codes(lane, place, vref_code), circular=False)
    assert arc_start % 32 + arc_length > 32, "the shifted model's eye does not wrap"

    bench.edge_codes.clear()
    scan = await run_scan(bench)
    assert scan.done and not scan.fail and not scan.busy
    assert scan.bursts == CROSS_POINTS
    assert (scan.width, scan.width_start) == (arc_length, arc_start % 32)
    assert (scan.height, scan.height_bottom) == (run_length, run_bottom)
    assert await bench.trained() == (place, vref_code)
    await bench.cycles(64)
    assert bench.setting() == (place, vref_code), "the trained setting was not restored after the scan"

    # the edge path kept the trained threshold at every read of the scan, and hands back after it
    moved = {code for code, _, _ in bench.edge_codes}
    held = {(edge, selected) for _, edge, selected in bench.edge_codes}
    assert len(moved) > 1, f"the scan read at Vref codes {sorted(moved)} only"
    assert held == {(vref_code, 1)}, f"the edge path read at {sorted(held)} (code, select) during the scan, " \
                                     f"trained {vref_code}"
    assert (int(dut.edge_vref_code.value), int(dut.edge_select.value)) == (vref_code, 0)


@cocotb.test()
async def scan_holds_the_edge_path_through_manual_mode(dut):
    """Manual mode set before a scan and left after 40 of its reads: the edge path stays on its own
    input stage at the trained code for every read, and the scan matches the model's eye."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 160 * 240)
    assert await bench.calibrate()
    place, vref_code = await bench.trained()
    manual_place, manual_vref = (place + 4) % 32, vref_code + 8
    await bench.write(MANUAL, manual_vref << 8 | manual_place)
    await bench.write(CONTROL, MANUAL_MODE | ODT_EN)
    await bench.cycles(64)
    assert bench.setting() == (manual_place, manual_vref)
    assert (int(dut.edge_vref_code.value), int(dut.edge_select.value)) == (manual_vref, 0)

    async def leave_manual(served):
        if served == 40:
            await bench.write(CONTROL, ODT_EN)

    bench.edge_codes.clear()
    scan = await run_scan(bench, after_read=leave_manual)
    assert scan.done and not scan.fail and scan.bursts == CROSS_POINTS
    held = {(edge, selected) for _, edge, selected in bench.edge_codes}
    assert held == {(vref_code, 1)}, f"the edge path read at {sorted(held)} (code, select), trained {vref_code}"

    (arc_start, arc_length), (run_bottom, run_length) = training_bench.passing_region(bench.lane, place, vref_code)
    assert (scan.width, scan.width_start) == (arc_length, arc_start)
    assert (scan.height, scan.height_bottom) == (run_length, run_bottom)
    await bench.cycles(64)
    assert bench.setting() == (place, vref_code)
    assert (int(dut.edge_vref_code.value), int(dut.edge_select.value)) == (vref_code, 0)


@cocotb.test()
async def scan_finds_no_eye(dut):
    """A line that closes after training: the scan ends with its fail flag within its reads."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 160 * 240)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    bench.lane = lane_parameters(sampler_offset_mv=(900.0, 900.0, 900.0, 900.0))
    scan = await run_scan(bench)
    assert not scan.busy, "bist_scan still busy after a read for every point"
    assert scan.fail and not scan.done
    assert (scan.width, scan.height) == (0, 0)


@cocotb.test()
async def scan_before_lock_fails(dut):
    """A scan started with the loop unlocked fails at once and leaves the bus alone."""
    bench = Bench(dut)
    await bench.start(2000)
    await bench.write(SCAN, START_SCAN)
    status = await bench.read(SCAN)
    assert status & SCAN_FAIL and not status & SCAN_BUSY
    assert int(dut.gate_en.value) == 0


def circular_distance(first, second):
    return min((first - second) % 32, (second - first) % 32)


@cocotb.test()
async def retrain_due_after_the_interval(dut):
    """retrain due rises exactly the interval after training and after a retrain, never with interval 0."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 30000)
    edges = Edges(dut, ("train_done", "retrain_due", "retraining"))
    interval = 3
    await bench.write(RETRAIN_INTERVAL, interval)
    assert await bench.read(RETRAIN_INTERVAL) == interval
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1 and int(dut.cal_fail.value) == 0
    trained_at = edges.rises["train_done"][-1]

    await bench.cycles(interval * BLOCK + 64)
    assert len(edges.rises["retrain_due"]) == 1, "retrain due did not rise once after the interval"
    wait = edges.rises["retrain_due"][0] - trained_at
    assert interval * BLOCK <= wait <= interval * BLOCK + 4, f"retrain due {wait} cycles after training"
    assert await bench.read(RETRAIN) & RETRAIN_DUE

    # a retrain clears it, and the interval starts again when the retrain ends
    served = await bench.retrain()
    assert served == TRACKING_BURSTS, f"the retrain took {served} reads"
    assert not await bench.read(RETRAIN) & RETRAIN_DUE
    assert len(edges.falls["retrain_due"]) == 1 and len(edges.falls["retraining"]) == 1
    assert edges.falls["retrain_due"][0] <= edges.rises["retraining"][0]
    retrained_at = edges.falls["retraining"][0]
    await bench.cycles(interval * BLOCK + 64)
    assert len(edges.rises["retrain_due"]) == 2
    wait = edges.rises["retrain_due"][1] - retrained_at
    assert interval * BLOCK <= wait <= interval * BLOCK + 4, f"retrain due {wait} cycles after the retrain"

    # interval 0 turns it off at once and for good
    await bench.write(RETRAIN_INTERVAL, 0)
    assert not await bench.read(RETRAIN) & RETRAIN_DUE
    await bench.cycles(8 * BLOCK)
    assert len(edges.rises["retrain_due"]) == 2, "retrain due with interval 0"
    assert not await bench.read(RETRAIN) & RETRAIN_DUE


@cocotb.test()
async def retrain_never_due_at_reset(dut):
    """With the interval left at its reset value of 0, training is never followed by retrain due."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 20000)
    edges = Edges(dut, ("retrain_due",))
    assert await bench.read(RETRAIN_INTERVAL) == 0
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    await bench.cycles(16 * BLOCK)
    assert edges.rises["retrain_due"] == []
    assert await bench.read(RETRAIN) == 0


async def moved_eye(dut, shift_ui, lane=None):
    bench = Bench(dut, lane=lane)
    await bench.start(RUN_CYCLES + 20000)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1 and int(dut.cal_fail.value) == 0
    first = await bench.trained()
    assert first == expected_training(bench.lane)

    bench.lane = lane_parameters(lock_shift_ui=shift_ui) if lane is None else replace(
        lane, gating_lock_ui=lane.gating_lock_ui + shift_ui)
    moved = expected_training(bench.lane)
    served = await bench.retrain()
    assert served is not None, "the retrain still runs after 200 reads"
    place, vref_code = await bench.trained()
    assert int(dut.cal_fail.value) == 0 and int(dut.train_done.value) == 1
    status = await bench.read(RETRAIN)
    dut._log.info(f"trained at {first}, the moved model trains at {moved}, retrained at {(place, vref_code)} "
                  f"after {served} reads, retrain register {status:#x}")
    return bench, first, moved, served, status, (place, vref_code)


@cocotb.test()
async def retrain_follows_an_eye_moved_early(dut):
    """The model's eye moves 3/32 UI after training: the tracking step alone moves the trained position to the new one."""
    bench, first, moved, served, status, retrained = await moved_eye(dut, 3 / 32)
    assert circular_distance(moved[0], first[0]) >= 3, f"the model's trained position moved from {first} to {moved} only"
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK
    assert circular_distance(retrained[0], moved[0]) <= 1, f"retrained at {retrained}, the model trains at {moved}"
    assert retrained[1] == first[1], "a tracking step changed the Vref code"
    await bench.cycles(64)
    assert bench.setting() == retrained, "the retrained setting is not applied"


@cocotb.test()
async def retrain_follows_an_eye_moved_late(dut):
    """The model's eye moves 3/32 UI the other way: the tracking step alone follows it."""
    bench, first, moved, served, status, retrained = await moved_eye(dut, -3 / 32)
    assert circular_distance(moved[0], first[0]) >= 3, f"the model's trained position moved from {first} to {moved} only"
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK
    assert circular_distance(retrained[0], moved[0]) <= 1, f"retrained at {retrained}, the model trains at {moved}"


@cocotb.test()
async def retrain_falls_back_after_a_large_move(dut):
    """An eye moved 8/32 UI leaves both edges outside their windows: the whole search finds the new setting."""
    bench, first, moved, served, status, retrained = await moved_eye(dut, 8 / 32)
    assert status & RETRAIN_FELL_BACK, "no fall-back to the whole search"
    assert served > TRACKING_BURSTS
    assert retrained == moved, f"retrained at {retrained}, the model trains at {moved}"


@cocotb.test()
async def retrain_finds_no_passing_point(dut):
    """The line closes after training: the retrain falls back to the whole search and ends with cal_fail."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 20000)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1 and int(dut.cal_fail.value) == 0
    bench.lane = lane_parameters(sampler_offset_mv=(900.0, 900.0, 900.0, 900.0))
    served = await bench.retrain()
    assert served is not None, "the retrain hung with no passing setting"
    # the low edge's window already finds no edge, so the whole search starts after its reads
    assert served == TRACKING_BURSTS // 2 + 32, f"the retrain ended after {served} reads"
    status = await bench.read(RETRAIN)
    assert status & RETRAIN_FELL_BACK and not status & RETRAINING
    assert int(dut.cal_fail.value) == 1
    await bench.cycles(64)
    assert int(dut.gate_en.value) == 0


@cocotb.test()
async def retrain_without_reads_times_out(dut):
    """A retrain that gets no training reads ends with cal_fail at the training time-out."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 20000)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    await bench.write(TRAINING_TIMEOUT, 2)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(8)
    assert await bench.read(RETRAIN) & RETRAINING
    await bench.cycles(3 * BLOCK)
    assert not await bench.read(RETRAIN) & RETRAINING
    assert int(dut.cal_fail.value) == 1


@cocotb.test()
async def retrain_ignored_before_training(dut):
    """A retrain started before any training is ignored, and no retrain becomes due."""
    bench = Bench(dut)
    await bench.start(4 * BLOCK)
    edges = Edges(dut, ("retraining", "retrain_due", "trainer_busy"))
    await bench.write(RETRAIN_INTERVAL, 1)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(2 * BLOCK + 64)
    assert edges.rises["retraining"] == [] and edges.rises["trainer_busy"] == [], "retrain taken before training"
    assert edges.rises["retrain_due"] == []
    assert await bench.read(RETRAIN) == 0
    assert int(dut.train_done.value) == 0 and int(dut.gate_en.value) == 0


@cocotb.test()
async def retrain_ignored_after_cal_fail(dut):
    """After a failed calibration no retrain becomes due, a start is ignored and the bus stays released."""
    lane = lane_parameters(sampler_offset_mv=(900.0, 900.0, 900.0, 900.0))
    bench = Bench(dut, lane=lane)
    await bench.start(RUN_CYCLES + 8 * BLOCK)
    edges = Edges(dut, ("retraining", "retrain_due"))
    await bench.write(RETRAIN_INTERVAL, 1)
    assert await bench.calibrate()
    assert int(dut.cal_fail.value) == 1
    await bench.cycles(2 * BLOCK + 64)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(64)
    assert edges.rises["retraining"] == [] and edges.rises["retrain_due"] == []
    assert await bench.read(RETRAIN) == 0
    assert int(dut.cal_fail.value) == 1 and int(dut.gate_en.value) == 0


@cocotb.test()
async def calibration_and_retrain_in_one_write(dut):
    """Start calibration and start retraining in the same write: calibration runs and no retrain starts."""
    bench = Bench(dut)
    await bench.start(2 * RUN_CYCLES)
    edges = Edges(dut, ("retraining",))
    assert await bench.calibrate(START_CALIBRATION | START_RETRAINING | ODT_EN)
    assert int(dut.cal_fail.value) == 0 and int(dut.train_done.value) == 1
    assert await bench.trained() == expected_training(bench.lane)

    # once trained, the same write calibrates again
    bench.lane = lane_parameters(lock_shift_ui=8 / 32)
    assert await bench.calibrate(START_CALIBRATION | START_RETRAINING | ODT_EN)
    assert int(dut.cal_fail.value) == 0 and int(dut.train_done.value) == 1
    assert await bench.trained() == expected_training(bench.lane)
    assert edges.rises["retraining"] == [], "a retrain started with calibration"
    assert not await bench.read(RETRAIN) & RETRAIN_FELL_BACK


@cocotb.test()
async def retrain_interval_rewritten_during_the_count(dut):
    """An interval written during the count is held against the time since training, and retrain due
    stays set until a retrain starts, unless 0 is written."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 12 * BLOCK)
    edges = Edges(dut, ("train_done", "retrain_due"))
    await bench.write(RETRAIN_INTERVAL, 6)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1 and int(dut.cal_fail.value) == 0
    trained_at = edges.rises["train_done"][-1]

    # shorter interval written after two blocks
    await bench.cycles(2 * BLOCK)
    await bench.write(RETRAIN_INTERVAL, 3)
    await bench.cycles(BLOCK + 64)
    assert len(edges.rises["retrain_due"]) == 1, "retrain due did not rise after the shortened interval"
    wait = edges.rises["retrain_due"][0] - trained_at
    assert 3 * BLOCK <= wait <= 3 * BLOCK + 4, f"retrain due {wait} cycles after training"

    # 0 clears it, and an interval already passed sets it again at once
    await bench.write(RETRAIN_INTERVAL, 0)
    assert not await bench.read(RETRAIN) & RETRAIN_DUE
    await bench.write(RETRAIN_INTERVAL, 2)
    assert await bench.read(RETRAIN) & RETRAIN_DUE, "an interval already passed did not set retrain due"

    # a longer interval leaves it set, because only a retrain or a write of 0 clears it
    await bench.write(RETRAIN_INTERVAL, 40)
    await bench.cycles(16)
    assert await bench.read(RETRAIN) & RETRAIN_DUE, "writing a longer interval cleared retrain due"


@cocotb.test()
async def retrain_due_at_the_top_of_the_count(dut):
    """With the largest interval the count stops at its top: retrain due rises there and holds."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 10 * BLOCK)
    edges = Edges(dut, ("retrain_due",))
    await bench.write(RETRAIN_INTERVAL, 0xFFFF)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1 and int(dut.cal_fail.value) == 0

    # 65535 blocks are 77 ms, so the block count is set two below its top
    await FallingEdge(dut.clk_ctrl)
    dut.dut.sequencer.training_blocks.value = 0xFFFD
    await bench.cycles(2 * BLOCK + 64)
    assert len(edges.rises["retrain_due"]) == 1, "retrain due did not rise at the largest interval"
    await bench.cycles(4 * BLOCK)
    assert edges.falls["retrain_due"] == [], "the count wrapped and cleared retrain due"
    assert int(dut.dut.sequencer.training_blocks.value) == 0xFFFF
    assert await bench.read(RETRAIN) & RETRAIN_DUE


@cocotb.test()
async def retrain_follows_two_moves(dut):
    """Two moves of 3/32 UI in turn are each followed by a tracking step from the edges of the last one."""
    bench, first, moved, served, status, retrained = await moved_eye(dut, 3 / 32)
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK
    assert circular_distance(retrained[0], moved[0]) <= 1

    bench.lane = lane_parameters(lock_shift_ui=6 / 32)
    moved_again = expected_training(bench.lane)
    assert circular_distance(moved_again[0], first[0]) >= 5
    served = await bench.retrain()
    status = await bench.read(RETRAIN)
    place, vref_code = await bench.trained()
    dut._log.info(f"second move: the model trains at {moved_again}, retrained at {(place, vref_code)} "
                  f"after {served} reads, retrain register {status:#x}")
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK, "the second step did not track"
    assert circular_distance(place, moved_again[0]) <= 1
    assert vref_code == first[1]


@cocotb.test()
async def retrain_low_edge_through_position_0(dut):
    """The eye spans 1 to 12 and moves 3/32 UI early: the low edge's window runs through 31 and 0."""
    lane = lane_parameters(lock_shift_ui=6 / 32)
    bench, first, moved, served, status, retrained = await moved_eye(dut, 3 / 32, lane)
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK
    assert circular_distance(retrained[0], moved[0]) <= 1, f"retrained at {retrained}, the model trains at {moved}"


@cocotb.test()
async def retrain_high_edge_through_position_0(dut):
    """The eye spans 18 to 30 and moves 3/32 UI late: the high edge's window runs through 31 and 0."""
    lane = lane_parameters(lock_shift_ui=-12 / 32)
    bench, first, moved, served, status, retrained = await moved_eye(dut, -3 / 32, lane)
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK
    assert circular_distance(retrained[0], moved[0]) <= 1, f"retrained at {retrained}, the model trains at {moved}"


@cocotb.test()
async def retrain_of_a_narrow_eye(dut):
    """An eye of six positions (input stage at 5.3 GHz) moved 3/32 UI early is found by the tracking step."""
    lane = lane_parameters(input_stage_bw_ghz=5.3)
    bench, first, moved, served, status, retrained = await moved_eye(dut, 3 / 32, lane)
    assert circular_distance(moved[0], first[0]) == 3
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK, (
        f"an edge moved by 3 positions was not found in a six-position eye ({served} reads)")
    assert circular_distance(retrained[0], moved[0]) <= 1


@cocotb.test()
async def retrain_and_scan_exclude_each_other(dut):
    """A retrain started during an eye scan is ignored, and a scan started during a retrain fails at once."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 160 * 240)
    edges = Edges(dut, ("retraining",))
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    trained = await bench.trained()

    # retrain start during the scan
    await bench.write(SCAN, START_SCAN | CROSS_ONLY)
    for _ in range(10):
        await bench.read_burst_b()
        await bench.cycles(SCAN_SPACING)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(8)
    assert edges.rises["retraining"] == [], "a retrain started during the scan"
    served = 10
    while await bench.read(SCAN) & SCAN_BUSY and served < CROSS_POINTS + 8:
        await bench.read_burst_b()
        await bench.cycles(SCAN_SPACING)
        served += 1
    status = await bench.read(SCAN)
    assert status & SCAN_DONE and not status & SCAN_FAIL, f"scan register {status:#x}"
    assert edges.rises["retraining"] == []
    assert await bench.trained() == trained

    # scan start during the retrain
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(4)
    for _ in range(2):
        await bench.read_burst_b()
        await bench.cycles(READ_SPACING)
    await bench.write(SCAN, START_SCAN | CROSS_ONLY)
    status = await bench.read(SCAN)
    assert status & SCAN_FAIL and not status & SCAN_BUSY, f"scan register {status:#x} during a retrain"
    served = await bench.serve_retrain()
    assert served == TRACKING_BURSTS - 2 and not await bench.read(RETRAIN) & RETRAIN_FELL_BACK
    assert await bench.trained() == trained and int(dut.cal_fail.value) == 0


@cocotb.test()
async def retrain_burst_timeout(dut):
    """A read with no burst in the middle of a retrain ends it with cal_fail and a released bus."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 20000)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    trained = await bench.trained()
    await bench.write(RETRAIN_INTERVAL, 1)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(4)
    for _ in range(5):
        await bench.read_burst_b()
        await bench.cycles(READ_SPACING)

    await FallingEdge(dut.clk_ctrl)
    dut.rd_expect.value = 1
    await FallingEdge(dut.clk_ctrl)
    dut.rd_expect.value = 0
    await bench.cycles(400)
    assert int(dut.burst_timeout.value) == 1
    assert int(dut.cal_fail.value) == 1, "a burst time-out did not end the retrain with cal_fail"
    assert not await bench.read(RETRAIN) & RETRAINING
    assert await bench.trained() == trained
    dut._log.info(f"after the time-out train_done {int(dut.train_done.value)}, cal_fail {int(dut.cal_fail.value)}")
    await bench.cycles(2 * BLOCK)
    assert await bench.read(RETRAIN) == 0
    assert int(dut.gate_en.value) == 0


@cocotb.test()
async def retrain_started_during_a_burst(dut):
    """A start that lands while a burst is received must not judge that burst as a tracking read."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 20000)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    first = await bench.trained()
    bench.lane = lane_parameters(lock_shift_ui=3 / 32)
    moved = expected_training(bench.lane)

    # the start is written while the burst's words arrive
    reading = cocotb.start_soon(bench.read_burst_b())
    await bench.cycles(READ_LEAD + 6)
    assert int(dut.gate_en.value) == 1
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await reading
    await bench.cycles(READ_SPACING)
    served = await bench.serve_retrain()
    status = await bench.read(RETRAIN)
    place, vref_code = await bench.trained()
    dut._log.info(f"trained at {first}, the moved model trains at {moved}, retrained at {(place, vref_code)} "
                  f"after {served} further reads, retrain register {status:#x}")
    assert served == TRACKING_BURSTS and not status & RETRAIN_FELL_BACK, "the burst in progress was judged"
    assert circular_distance(place, moved[0]) <= 1


@cocotb.test()
async def retrain_in_manual_mode(dut):
    """A retrain started with manual mode on must not replace the trained setting with a failing one."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 30000)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    first = await bench.trained()
    await bench.write(MANUAL, first[1] << 8 | first[0])
    await bench.write(CONTROL, ODT_EN | MANUAL_MODE)
    await bench.cycles(64)
    assert bench.setting() == first

    served = await bench.retrain(control=ODT_EN | MANUAL_MODE)
    assert served is not None
    await bench.write(CONTROL, ODT_EN)
    place, vref_code = await bench.trained()
    passing = lane_model.passing_places(bench.lane, vref_code, lane_model.lane_schedule.BURST_B_PHASE)
    dut._log.info(f"trained at {first}, after a retrain in manual mode {(place, vref_code)} after {served} reads, "
                  f"cal_fail {int(dut.cal_fail.value)}")
    assert int(dut.cal_fail.value) == 1 or passing[place], (
        f"the retrain in manual mode left {(place, vref_code)}, which fails, with no cal_fail")


@cocotb.test()
async def reset_in_the_middle_of_a_retrain(dut):
    """A reset during a retrain clears every retrain flag and the interval, and needs a new calibration."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 10 * BLOCK)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    await bench.write(RETRAIN_INTERVAL, 1)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(4)
    for _ in range(4):
        await bench.read_burst_b()
        await bench.cycles(READ_SPACING)
    assert await bench.read(RETRAIN) & RETRAINING

    await FallingEdge(dut.clk_ctrl)
    dut.rst_n.value = 0
    await bench.cycles(8)
    dut.rst_n.value = 1
    await bench.cycles(8)
    edges = Edges(dut, ("retraining", "retrain_due", "trainer_busy"))
    assert await bench.read(RETRAIN) == 0 and await bench.read(RETRAIN_INTERVAL) == 0
    assert int(dut.train_done.value) == 0 and int(dut.cal_fail.value) == 0 and int(dut.gate_en.value) == 0
    await bench.write(RETRAIN_INTERVAL, 1)
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(2 * BLOCK + 64)
    assert edges.rises == {"retraining": [], "retrain_due": [], "trainer_busy": []}
    assert await bench.read(RETRAIN) == 0


@cocotb.test()
async def retrain_loses_lock(dut):
    """The ring slows beyond the DAC's range while a retrain waits for reads: cal_fail once the loop saturates."""
    bench = Bench(dut)
    await bench.start(RUN_CYCLES + 66 * 8192)
    assert await bench.calibrate()
    assert int(dut.train_done.value) == 1
    await bench.write(CONTROL, START_RETRAINING | ODT_EN)
    await bench.cycles(8)
    assert await bench.read(RETRAIN) & RETRAINING
    bench.ring.curve = shifted(PLAN_RING, 0.75)

    # tracking moves dac_code by at most about 17 codes a window, so the top is 30 or more windows away
    for window in range(64):
        await bench.cycles(8192)
        if int(dut.cal_fail.value):
            break
    dut._log.info(f"cal_fail after {window + 1} windows of 8192 cycles, dac_code {int(dut.dac_code.value)}")
    assert int(dut.fll_lock.value) == 0, "the loop kept lock with the ring out of range"
    assert int(dut.cal_fail.value) == 1, "lost lock did not end the retrain with cal_fail"
    assert not await bench.read(RETRAIN) & RETRAINING
    assert int(dut.gate_en.value) == 0
