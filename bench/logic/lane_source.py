import numpy as np

from bench import lane as transistor_lane
from model import lane as lane_model
from model.parameters import UNIT_INTERVAL

# decisions taken from this far ahead of burst B's first source bit, all in the idle gap
LEAD_UI = 16


def burst_b_decisions(parameters, place, vref_code, edge_vref_code=None, phase_ui=transistor_lane.BURST_B_PHASE):
    """The model lane's decisions around burst B at one setting, idle gap first, in time order."""
    run = lane_model.simulate(parameters, phase_ui, place, vref_code, edge_vref_code)
    start_b = run.plan["burst_b"][0]
    chosen = run.instants >= start_b - LEAD_UI * UNIT_INTERVAL
    return run.bits[chosen].astype(int)


def rxd_words(bits, idle_cycles=4):
    """8-bit rxd values, rxd[0] first in time, led and closed by idle cycles of all ones."""
    bits = np.asarray(bits, dtype=int)
    padding = (-bits.size) % 8
    bits = np.concatenate([np.ones(8 * idle_cycles, dtype=int), bits, np.ones(padding + 8 * idle_cycles, dtype=int)])
    weights = 1 << np.arange(8)
    return [int(value) for value in bits.reshape(-1, 8) @ weights]
