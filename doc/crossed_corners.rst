Crossed corners
===============

The locked corners move process, supply, temperature and passives together. The specification's
ranges also allow the crossings below, where each moves against the others. ``make crossed`` runs
the blocks bench once at every crossing, outside signoff's own runs and outside CI, through
``signoff sim`` with the crossing's overrides of a locked corner (``--at``). The figures below come
from its run of 2026-12-22 on commit ea9dea5 (schematic with estimated wire loads, the circuits as
at commit 7b01000). Where the bench stopped at a failed deck, the figures of the decks that had
run are read from their logs and waveforms with the bench's own measures, and the table says so.
An earlier run of each block's shortest deck on the netlists of commit 26e079d, before the input
stage's source degeneration, is summarised at the end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - vdd
     - temp
     - rfactor, cfactor
   * - A
     - ss
     - 0.665 V
     - 0 C
     - 1.15
   * - B
     - ff
     - 0.665 V
     - 105 C
     - 0.85
   * - C
     - ss
     - 0.665 V
     - 105 C
     - 0.85
   * - D
     - ff
     - 0.735 V
     - 0 C
     - 1.15

pad_term, vref_dac, input_stage, sampler and demux were run at the same crossings earlier, on
the netlists before commit 26e079d, and stayed within their budgets. The input stage has not been
run at the crossings since its source degeneration was added.

Results
-------

A figure in bold misses its limit. At A the bench stopped at the edge deck, whose operating point
was not found (with the KLU solver and, in a copy, without it), and at C at the trim deck, whose
ring on a rail set from cfactor did not run 34 periods. Their other figures are from the decks'
own logs, and the gating and two-edge figures from their waveforms, so the model's rows were not
computed there.

.. list-table::
   :header-rows: 1

   * - Block and figure
     - Limit
     - A
     - B
     - C
     - D
   * - ring and DAC, code for 3.5 GHz
     - 200 to 820
     - 715.8
     - 211.9
     - **193.8**
     - 769.8
   * - ring supply sensitivity at the deck's code (ppm/mV)
     - 150
     - **282**
     - 79.4
     - **1111**
     - 2.6
   * - clock_trim smallest step (UI)
     - 0.028125 or more
     - 0.0284
     - **0.0269**
     - **no figure**
     - 0.0298
   * - clock_trim largest step and gap (UI)
     - 0.034375 or less
     - **0.0453**
     - **0.0850**
     - **no figure**
     - **0.0380**
   * - edge detector, transitions without a pulse
     - 0
     - **no figure**
     - 0
     - **7 of 98**
     - 0
   * - gating residual (UI)
     - 0.05 or less
     - **0.0568**
     - 0.0415
     - **0.0705**
     - 0.0414
   * - gating shortest clock pulse (UI)
     - 1.5 or more
     - 1.639
     - 1.659
     - 1.673
     - 1.551
   * - two-edge deck, far-window choices of 27
     - 0
     - **5**
     - **2**
     - **6**
     - 0
   * - model timing margin at 1e-12 (UI)
     - 0.18 or more
     - not computed
     - 0.274
     - not computed
     - 0.348
   * - model sampling error after 64 equal bits (UI)
     - 0.25 or less
     - not computed
     - 0.211
     - not computed
     - 0.143

The gating intervals (0.991 to 1.007 UI) and the order of the sampling phases held at every
crossing, and the demultiplexer's setup and hold margins read 0.8 UI at B and D.

Readings
--------

* At C the ring reaches 3.5 GHz only just inside the code range (193.8 against 200). With the
  passives at -15% on slow devices, the DAC's reference resistor gives more current and the ring's
  capacitors are smaller, so the code range that the DAC reference is centred for moves the other
  way from the process.
* The ring supply sensitivity at C is the ss failure of the locked corner (412 ppm/mV) made larger,
  and it is listed with that row. At A the deck's code is set from rfactor and runs the ring at
  3.82 GHz.
* Every worst trim step is the join of the two halves or the wrap, as at the locked corners, and
  the trim deck at C sets its rail from cfactor, so the ring on that rail does not run.
* The edge deck's operating point at A (slow devices at 0 C) is still not found. Its first
  singular nodes are inside the Vref ladder's inverter, the edge detector and the gated ring's busy
  node. At C the pad's low level rises, because the termination is 51 ohm against the fixed 40 ohm
  driver, and with the model's Vref isolated 0s reach the slicer as slivers or vanish (7 of 98
  transitions make no pulse).
* The far-window choices at A, B and C are the failure of the locked ss corner (4 of 27): the
  capture instant is set by gates at vdd, and it moves against the ring's replica-timed windows
  whenever process and supply move apart.

Every failure is listed in ``signoff/pending`` under ``crossed_corners``. No crossing is kept as a
project row yet: three of the decks (ring supply, DAC rails and trim) set their code or rail from
rfactor or cfactor, which assumes that the passives move with the process, and the edge deck takes
its Vref from the corner's name, so a row at a crossing would also fail for reasons in the decks.

Earlier run
-----------

On the netlists of commit 26e079d, each block's shortest deck was run by hand at the same
crossings. The ring reached 3.5 GHz at codes 714.6, 216.9, 193.2 and 775.0 (A to D), the ring
supply read 282, 79.4, 1111 and 2.4 ppm/mV, the edge deck missed 23 of 88 pulses at C and 2 of 94
at D, and the gating residual read 0.073 and 0.057 UI at A and D.
