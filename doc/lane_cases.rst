Lane cases
==========

The transistor lane is read at the typical corner (tt, 25 C, 0.70 V) on burst cases of its own,
beside the lane bench's single burst B. Burst B arrives at 0, 0.25, 0.5 and 0.75 UI off burst A's
bit grid as well as at the bench's own 0.37 UI, and a further case carries burst B's 127 payload
bits from PRBS7 seed 0x2D in place of 0x7F, at 0.37 UI. Everything else is the lane bench's: the
DRAM driver model, the channel, the settling run, burst A, the idle gap of 24 UI and the tail.

The ring deck gives the DAC code for 3.5 GHz and the rail level, and the clock-path deck sets
Vref, trim and phase_sel from burst A. This was the lane bench's own rule until the bench took its
codes from the real logic trained on the model; the cases still calibrate the earlier way. Burst A is the
same in every case, so both decks run once and every case reads burst B with the same codes.

Running the cases
-----------------

``make lane_cases`` runs ``signoff sim bench/lane_cases.toml lane_cases --corner tt``. The
configuration lists the same cells as the project's own, so the lane decks include signoff's
header and compiled netlist for tt. It is kept outside ``signoff/`` because CI runs every
configuration there. The bench ``bench/lane_cases.py`` runs up to four lane decks at once, each
ngspice on one thread, and leaves ``lane_cases.rst`` (the table below) and ``lane_cases.json`` in
``build/signoff/macgate_cases.sim.lane_cases/spec/lane_cases/tt/lane_cases``.

A case whose deck fails, whose waveform is missing or whose measure cannot be made is kept in the
table as a failed run with its reason, and the bench then exits non-zero. A case that reads bit
errors is a measured miss and stays in the table.

Measures
--------

Errors, bits checked, first good bit, phase error (worst sampler) and eye width are measured
exactly as in the lane bench. The sampling-clock intervals are the spacings of successive rising
crossings of vdd/2 over all four sampling clocks, taken from the first bit of burst B at the
slicer (preamble included) to the end of its last bit. The table gives the shortest and longest
of them and how many fall outside 0.8 to 1.2 UI.

Results
-------

Schematic simulations, from ``make lane_cases`` on commit 05fb267 (28 minutes on four cores).
The calibration gave DAC code 429 (ring rail 0.4345 V), Vref code 35, trim 6 and phase_sel 0,
the codes of the lane bench at tt, with 22 of the 32 positions passing burst A.

.. list-table::
   :header-rows: 1

   * - Case
     - Arrival phase (UI)
     - PRBS7 seed
     - Errors
     - Bits checked
     - First good bit
     - Phase error (UI)
     - Eye width (UI)
     - Clock intervals (UI)
     - Outside 0.8 to 1.2 UI
   * - phase_000
     - 0.00
     - 0x7F
     - 0
     - 127
     - 0
     - -0.062
     - 0.721
     - 0.82 to 1.16
     - 0
   * - phase_025
     - 0.25
     - 0x7F
     - 0
     - 127
     - 0
     - -0.062
     - 0.722
     - 0.82 to 1.37
     - 1
   * - phase_050
     - 0.50
     - 0x7F
     - 0
     - 127
     - 5
     - -0.061
     - 0.722
     - 0.61 to 1.16
     - 1
   * - phase_075
     - 0.75
     - 0x7F
     - 0
     - 127
     - 0
     - -0.061
     - 0.723
     - 0.82 to 1.16
     - 0
   * - phase_037
     - 0.37
     - 0x7F
     - 0
     - 127
     - 0
     - -0.062
     - 0.722
     - 0.82 to 1.48
     - 1
   * - seed_2d
     - 0.37
     - 0x2D
     - 0
     - 127
     - 0
     - -0.054
     - 0.695
     - 0.82 to 1.48
     - 1

Every case reads burst B without an error, with 127 bits checked and an eye of 0.72 UI (0.69 UI
for seed 0x2D). The energy is 0.128 pJ per bit in every case,
termination apart.

Only the first correction of a burst leaves the band. The ring runs free through the idle gap,
and the correction of the preamble's first transition (the idle 1 to its first 0) reaches the
sampling clocks 3.1 to 4.0 UI after burst B starts at the slicer. That interval is 1 UI plus the ring's offset
from the data, wrapped to half a UI: 1.13, 1.37, 1.48, 0.61 and 0.87 UI at arrival phases 0,
0.25, 0.37, 0.5 and 0.75 UI. It falls in the preamble's run of 0s, so a bit decided twice or
skipped there costs no payload bit. At 0.5 UI the free-running clocks sample the preamble's
first bits near their edges, and the first good bit is 5. Every later interval lies within
0.82 to 1.16 UI, and the same later intervals recur at every arrival phase because the ring is
locked to the data from then on.
