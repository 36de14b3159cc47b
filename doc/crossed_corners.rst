Crossed corners
===============

The locked corners move process, supply, temperature and passives together. The specification's
ranges also allow the crossings below, where each moves against the others. Each block's shortest
deck was run once at every crossing, outside signoff, on 2026-12-21 with the netlists of commit
26e079d (schematic with estimated wire loads, the input stage before its source degeneration).
Every deck ran on the locked corner's header with the overrides in the table, and every log was
read for aborts.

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

A figure in bold misses its limit.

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
     - 714.6
     - 216.9
     - **193.2**
     - 775.0
   * - ring rail at that code (V)
     - vdd - 0.15 V or less
     - 0.495
     - 0.369
     - 0.455
     - 0.416
   * - ring supply sensitivity at the deck's code (ppm/mV)
     - 150
     - **282**
     - 79.4
     - **1111**
     - 2.4
   * - clock_trim smallest step (UI)
     - 0.028125 or more
     - 0.0284
     - **0.0270**
     - **no figure**
     - 0.0300
   * - clock_trim largest step and gap (UI)
     - 0.034375 or less
     - **0.0453**
     - **0.0850**
     - **no figure**
     - **0.0379**
   * - edge detector, transitions without a pulse
     - 0
     - **no figure**
     - 0 of 94
     - **23 of 88**
     - **2 of 94**
   * - gating residual (UI)
     - 0.05 or less
     - **0.0728**
     - 0.0426
     - 0.0333
     - **0.0567**
   * - gating shortest clock pulse (UI)
     - 1.5 or more
     - 1.599
     - 1.609
     - 1.646
     - **1.4875**

The gating intervals (0.987 to 1.005 UI), the largest correction (0.454 to 0.497 UI) and the order
of the sampling phases held at every crossing.

Readings
--------

* At C the ring reaches 3.52 GHz at code 200. With the passives at -15% on slow devices, the DAC's
  reference resistor gives more current and the ring's capacitors are smaller, so the code range
  that the DAC reference is centred for moves the other way from the process.
* The ring supply sensitivity at C is the ss failure of the locked corner (412 ppm/mV) made larger:
  the master rail follows the supply by 250 uV/mV there. At A the deck's code (set from rfactor)
  runs the ring at 3.82 GHz. A copy of the deck at A's own 3.5 GHz code gave 149 ppm/mV.
* Every worst trim step is the join of the two halves or the wrap, as at the locked corners. The
  15 trim steps of each half scale with cfactor (0.0283 UI at 0.85, 0.0309 to 0.0323 UI at 1.15)
  while the half-UI stage stays at 0.51 UI, so the join takes up the difference. At C the deck
  sets its trim rail from cfactor, the ring on that rail did not run 34 periods, and the deck
  stopped. A copy with the rail at C's ring rail gave a join of 0.085 UI.
* At A the edge deck found no operating point: dynamic gmin, true gmin and source stepping all
  failed. Copies of its operating point without the line, termination, Vref ladder, input stage,
  samplers and edge detector still failed, and converged only with the ring DAC replaced by fixed
  rails. The ring deck's operating point at ss and 0 C later showed the cause: it fails under the
  KLU solver and converges without it (rail 0.554 V at code 512), so the ring deck no longer uses
  KLU. The edge deck has since dropped KLU too, because its operating point failed at the locked
  ss corner once the input stage was degenerated. It has not been rerun at A.
* At C the pad's low level sits at 0.482 vdd (0.406 at the locked ss), because the termination is
  51 ohm against the fixed 40 ohm driver. Vref code 30, which the model takes from the corner's
  plan values, then lies 36 mV below the middle of the swing, and isolated 0s reach the slicer
  as slivers of 0.06 to 0.16 UI or vanish. At D the termination is 68 ohm, Vref lies 29 mV high,
  and two lone 1s of 0.42 UI make one pulse for both of their transitions.
* The gating residual at A and D and the short pulse at D each come from one arrival at a window
  boundary, taken by the far window with a correction near 0.5 UI. This is the failure of the
  locked ss corner (0.349 UI) and of the tt pulse (1.495 UI).

Every failure is listed in ``signoff/pending`` under ``crossed_corners``. No crossing is kept as a
project row yet: three of the decks (ring supply, DAC rails and trim) set their code or rail from
rfactor or cfactor, which assumes that the passives move with the process, and the edge deck takes
its Vref from the corner's name, so a row at a crossing would also fail for reasons in the decks.
