import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from model.ring_frequency import TARGET_HZ, Rail

CONTROL_PERIOD = 1 / 875e6

# the ring's frequency is judged over the shortest window of the loop (M = 256), because the
# dither moves it by about one lsb from one clk_ctrl cycle to the next
AVERAGE_CYCLES = 256


class RingClock:
    """The model's ring around the logic: each clk_ctrl cycle the DAC code goes through the rail's
    low pass, and clk_rx (half the ring's frequency) follows the curve at the rail's code.

    vdd and disturbance may be changed while it runs. disturbance(cycle) returns a factor on the
    frequency that clk_rx gets, for a ring pulled by realignments; frequencies keeps the free
    ring's frequency, which is what the loop must lock.
    """

    def __init__(self, dut, curve, vdd=None, disturbance=None, watched=("code", "lock", "fail")):
        self.dut = dut
        self.curve = curve
        self.vdd = curve.vdd if vdd is None else vdd
        self.disturbance = disturbance
        self.rail = Rail(0)
        self.frequencies = []
        self.dac_codes = []
        self.changes = {name: [] for name in watched}

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            # a change at a rising edge is first seen at the falling edge numbered len(frequencies);
            # an unknown value before reset is kept as -1
            value = signal.value
            self.changes[name].append((len(self.frequencies), int(value) if value.is_resolvable else -1))
            await signal.value_change

    async def run(self, cycles):
        edge = FallingEdge(self.dut.clk_ctrl)
        dac_signal, half_period = self.dut.dac_code, self.dut.clocks.rx_half_ps
        watchers = [cocotb.start_soon(self._watch(name)) for name in self.changes]
        for _ in range(cycles):
            await edge
            dac_code = int(dac_signal.value)
            frequency = self.curve.frequency(self.rail.step(dac_code, CONTROL_PERIOD), self.vdd)
            factor = 1.0 if self.disturbance is None else self.disturbance(len(self.frequencies))
            half_period.value = 1e12 / (frequency * factor)
            self.frequencies.append(frequency)
            self.dac_codes.append(dac_code)
        for watcher in watchers:
            watcher.cancel()

    def _series(self, name):
        values = np.empty(len(self.frequencies), dtype=int)
        for cycle, value in self.changes[name]:
            values[cycle:] = value
        return values.tolist()

    @property
    def codes(self):
        """Loop code at each cycle's falling edge."""
        return self._series("code")

    @property
    def locks(self):
        return self._series("lock")

    @property
    def fails(self):
        return self._series("fail")

    def averages(self):
        """Mean frequency of every run of AVERAGE_CYCLES cycles, indexed by its last cycle."""
        frequencies = np.asarray(self.frequencies)
        sums = np.concatenate(([0.0], np.cumsum(frequencies)))
        means = np.full(frequencies.size, np.nan)
        means[AVERAGE_CYCLES - 1:] = (sums[AVERAGE_CYCLES:] - sums[:-AVERAGE_CYCLES]) / AVERAGE_CYCLES
        return means


def settle_cycle(clock, start_cycle, tolerance_ppm):
    """First cycle from which every later average stays within tolerance_ppm of 3.5 GHz, or None.

    The averages of the cycles after start_cycle are checked; one that is still out of tolerance
    at the end of the record gives None.
    """
    errors = np.abs(clock.averages()[start_cycle:] / TARGET_HZ - 1) * 1e6
    outside = np.flatnonzero(~(errors <= tolerance_ppm))
    if outside.size == 0:
        return start_cycle
    if outside[-1] == errors.size - 1:
        return None
    return start_cycle + int(outside[-1]) + 1


def mean_error_ppm(clock, first_cycle, cycles):
    """Mean frequency error over cycles clk_ctrl cycles from first_cycle, in ppm of 3.5 GHz."""
    frequencies = np.asarray(clock.frequencies[first_cycle:first_cycle + cycles])
    if frequencies.size < cycles:
        raise ValueError(f"the run ends {cycles - frequencies.size} cycles before the averaging window does")
    return (frequencies.mean() / TARGET_HZ - 1) * 1e6


def largest_dither_step(clock):
    """Largest dac_code step between two cycles that the same loop code produced."""
    codes = np.asarray(clock.codes)
    dac_codes = np.asarray(clock.dac_codes)
    # dac_code at cycle k comes from the code of cycle k - 1
    same = codes[1:-1] == codes[:-2]
    steps = np.abs(np.diff(dac_codes))[1:]
    return int(steps[same].max()) if same.any() else 0
