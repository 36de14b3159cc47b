Design review
=============

The plan was reviewed before any design work, and later changes to the architecture got the same
review. Each table keeps the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A finding whose test comes with a part that is not built yet points at
its row in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 16 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Timing-margin budget did not close: 0.178 UI per side at tt with 0.5 ps jitter and a 17 mV
       sampler offset at 15 mV/ps, 0.129 UI if both jitter tails are charged to each side.
     - breaks timing_margin, margin_agreement
     - One per-stage jitter of 0.1 ps in every row; input stage slope 20 mV/ps or more; sampler
       pair of parallel instances; budget 0.23 UI per side.
     - Slope printed by the input_stage_step deck (blocks bench). The margin row needs the model:
       pending ``macgate:spec:timing_margin``.
   * - R2
     - Trim step fixed in ps: at ff 16 steps span 0.36 UI and leave a 0.14 UI gap before the
       half-UI position.
     - breaks phase_error
     - Trim delay cells on the trim rail, a buffered copy of the ring rail, with switched loads
       made from device capacitance; the half-UI select is one ring-stage copy on the same rail.
     - Project rows trim_step_min, trim_step_max and trim_gap (clock_trim_steps deck).
   * - R3
     - The 32-position phase axis is a circle; "centre of the passing region" gives 15.5 for an
       eye at position 4.
     - breaks phase_error, prbs7 rows, eyescan_width
     - The trainer and bist_scan work modulo 32 and take the midpoint of the passing arc.
     - Not built yet: pending ``logic`` and ``logic_bench``.
   * - R4
     - Edge-detector replica on the current-fed ring rail: PRBS activity draws 11% of the DAC
       current, the ring runs 7% slow during bursts only.
     - breaks prbs7, phase_error, agreement rows
     - The ring rail feeds the ring alone.
     - Project row ring_activity (blocks bench, gating off, PRBS7 against idle).
   * - R5
     - Model latency composed of five block decks gives about 3 ps of error.
     - breaks phase_error
     - Latency from one deck of the whole clock path at each corner.
     - The clock-path deck of the lane bench (burst A at trim 0) sets trim and phase_sel.
   * - R6
     - Demux window of 1 UI less a 20 ps clock-to-q spread.
     - costs margin
     - Retiming before the banks; the sampler 2's bit is retimed 3 UI after its clock so the
       banks see a 2 UI window.
     - Project rows demux_setup and demux_hold (demux_margin deck).
   * - R7
     - Supply step after training, and an FLL that never completes a window with frequent reads.
     - breaks function in service, cid64 under a step reading
     - Cascoded DAC sources; windows accumulate idle time only; binding row read at 0.665 V.
     - Project row ring_supply (ring_supply deck); the FLL part is pending ``fll_on_logic``.
   * - R8
     - Dithered DAC code wraps at the ends of its range.
     - breaks function at calibration limits
     - Clamp of the sum to 0..1023.
     - Not built yet: pending ``logic`` and ``logic_bench``.
   * - R9
     - CI estimate shorter than its own longest job.
     - costs CI margin
     - Benches print their elapsed time.
     - ``blocks_elapsed_s`` and ``lane_elapsed_s`` in every run.
   * - R10
     - Energy of the whole run divided by the payload reads 0.94 pJ/bit for a 0.48 pJ/bit slice.
     - a row could read 2x off
     - Mean supply power over burst B divided by 14 Gb/s, termination apart.
     - ``tests/test_energy.py`` (known answers on a synthetic supply current).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 16 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A replica stage on a current-fed rail settles where its switching charge matches the
       current: 1010 data sag the rail, a long idle lets it rise, so the pulse width follows data.
     - breaks prbs7, first_good_bit
     - The replica and trim rails are unity-gain buffered copies of the ring rail voltage
       (OTA and pmos pass device), not current copies.
     - ring_dac_rails deck (copy offset, load step); a 1010 and long-idle pulse deck is not
       built yet.
   * - 2
     - FLL windows assembled from short idle gaps start at the same phase and read zero error.
     - breaks fll_error in service
     - Rule for the logic: count only in uninterrupted windows and request a read-free window.
     - Not built yet: pending ``fll_on_logic``.
   * - 3
     - The binary search tries code 512 first, clk_rx reaches 4.6 GHz and the 535 ps counter
       misses counts.
     - breaks fll_lock_time
     - Rule for the logic and flow: time the FLL counter and the divider at the shortest period
       of any searched code, hold the rest of clk_rx logic in reset until lock.
     - Not built yet: pending ``fll_on_logic`` and ``flow``.
   * - 4
     - phase_sel changed on running clocks puts a runt on clk_rx.
     - corrupts words after training
     - Rule for the logic: change phase_sel between bursts only, with deser16, the FIFO and the
       FLL counter held in reset until clk_rx settles.
     - Not built yet: pending ``training``.
   * - 5
     - The lane tests one arrival phase; a ring that cannot advance passes.
     - breaks prbs7 at other phases
     - The gating-law deck sweeps 32 arrival phases over a ring period at every corner.
     - Project rows gating_correction, gating_acquired, gating_order and gating_pulse.
   * - 6
     - Margin and 64-bit rows computed before training.
     - breaks timing_margin, cid64
     - Rule for the model bench: run the FLL and trainer before computing these figures.
     - Not built yet: pending ``model`` and ``training``.

Review of the gating change
---------------------------

The change: replica and trim rails as buffered copies; gated inverters that hold the due stage and
force the stage before it; windows from the forced phases; sampling clocks from the even phases;
the half-UI select as one ring-stage copy. One reviewer who had no part in it read only the
specification and the change, and simulated short cases with ideal rails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 16 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Window latches transparent only between the end of the late pulse and the next pulse,
       about 0 UI on 1010 data, so each event reused the old window: phases stopped or slipped.
     - breaks prbs7 at every corner
     - Windows captured by flip-flops at the pulse's rising edge and held in a latch while the
       late pulse is high; the late pulse comes from a third replica stage, one stage after the
       capture pulse.
     - The transistor lane (PRBS7 has 1 UI transitions); a 1010 deck is not built yet.
   * - G2
     - At ff a 4.7 ps gap between neighbouring windows: a burst whose first transition lands in
       it is never acquired, because every later edge lands there too.
     - breaks phase_error, prbs7 at ff
     - The window is a Gray code of two forced phases sampled by two flip-flops, so exactly one
       window is chosen even when a capture is metastable.
     - gating_acquired at every corner.
   * - G3
     - At ss neighbouring windows overlapped by 0.37 UI; an edge 0.25 UI early slipped one bit.
     - breaks bit order at ss
     - As G2.
     - gating_order at every corner.
   * - G4
     - Corrections past 0.5 UI and clock pulses under 1.5 UI, partly from the level shifter's
       duty cycle (high time 1.75 to 2.04 UI).
     - breaks the 0.5 UI and 1.5 UI budgets
     - Window phases delayed four gates to centre a locked ring; duty cycle not corrected.
     - gating_correction and gating_pulse; the misses are listed in ``signoff/pending``.
   * - G5
     - Pulse width 0.38 to 0.81 UI over corners and a rising-against-falling offset.
     - costs 0.035 to 0.04 UI of phase budget
     - Both ends of every pulse come from falling level-shifter outputs.
     - edge_detector_width_ui and edge_detector_skew_ps from the gating-law deck.
