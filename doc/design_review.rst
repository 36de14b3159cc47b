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
     - The trainer and bist_scan work modulo 32 and take the midpoint of the passing arc; the
       scan's width is the longest arc, converted to UI with the measured trim steps.
     - Logic cases eye_centred_on_position_zero, eye_centred_on_position_31 and
       scan_of_a_wrapped_eye (logic bench); the fault trainer_linear_phase_axis; the rows
       eyescan_width and eyescan_height (training bench).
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
     - The lane bench sets the model's latency from its clock-path deck (burst A at trim 0, the
       whole clock path in transistors) and the real logic trains on that model. The transistor
       lane runs at the codes that it found, and its phase_error row and the agreement rows (on
       burst B) measure what remains.
   * - R6
     - Demux window of 1 UI less a 20 ps clock-to-q spread.
     - costs margin
     - Retiming before the banks; the sampler 2's bit is retimed 3 UI after its clock so the
       banks see a 2 UI window.
     - Project rows demux_setup and demux_hold, each retiming stage swept to its failing point
       (bench/demux_margins.py in the blocks bench).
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
     - The gating deck's 1010 and PRBS7 after the sweep, and the edge deck, at every corner.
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

Review of the first lane
------------------------

The first transistor lane was run at tt and ss with the blocks and lane benches, and its waveforms
were read. The lane read 67 errors of 127 bits at tt. Each finding below names its failing case
in that run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 16 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring rail, 50 fF on a current DAC, swung 0.416 to 0.455 V while realigning in the
       gating deck at tt; the sampling-clock interval between corrections was 0.58 to 1.04 UI and
       the sampling phase landed 0.02 to 0.50 UI after the transition. In burst B 19% of the
       sampling-clock intervals lay outside 0.9 to 1.1 UI.
     - breaks prbs7, phase_error
     - 1 pF of decoupling on the ring rail, and the rail regulated: the DAC's current runs a
       free-running master ring of the same stages and a driver holds the gated ring's rail at
       the master's voltage. Every deck that starts the ring starts both rings at the settled
       rail for its code: the lane takes it from the ring deck (ring_rail_v), the gating deck
       from a short run of its own.
     - Project row gating_interval (sampling-clock interval between corrections, 0.95 to
       1.05 UI) from the gating deck at every corner.
   * - L2
     - The edge detector's chain of latched ring stages swallowed bits shorter than two stage
       delays: 66 slicer transitions of burst B gave 50 pulses at tt, and at ss isolated bits of
       0.59 to 0.74 UI at the slicer gave none. The pulse rose 1.31 UI after the slicer crossing.
     - breaks prbs7, first_good_bit
     - Unlatched delay cells on the replica rail and a shorter path from the data to the
       pulse.
     - Project row edge_missed_pulses from the edge_pulses deck (1010, isolated bits and
       PRBS7 through the channel at slicer level) at every corner; it also prints the latency.
   * - L3
     - The gating law, window choice and latency were first seen in transistors, at about
       20 CPU minutes a lane.
     - costs every lane iteration
     - The lane model in ``model/`` closes the loop first: channel, input stage, edge detector,
       gated ring with its correction law, trim and samplers, over 32 arrival phases of burst B.
     - ``tests/test_model_*.py``; the model's figures in the blocks bench.
   * - L4
     - A sampling clock pulse of 0.17 UI at ss in the gating deck, and two sampling clocks
       0.18 UI apart in burst B at tt; a clock that short resets a StrongARM mid-decision.
     - breaks prbs7
     - A latched cross-coupled level shifter (clock high time 1.98 to 1.99 UI of 4 at every
       corner, from 1.75 to 2.04), and the ring's hold latch reopened only after its event.
     - Project row gating_pulse at every corner, now with 1010 and PRBS7 after the sweep.
   * - L5
     - The clock-path deck stopped at ff at 133 ps with a time step too small at node
       vref_code0.
     - no lane at ff
     - Newton diverged in the firing sampler once a step spanned more than about 1.6 of its
       regeneration time constants; the lane's largest step is 1.5 ps at ff and 2 ps at tt and ss.
     - The lane at ff.
   * - L6
     - The DAC's supply sensitivity read 306 ppm/mV at ss with its cascodes in triode, and the
       trim steps 0.012 to 0.037 UI against 1/32 UI within 10%.
     - breaks cid64 and phase_error at the corners
     - Loops set the DAC's source and cascode gates (65 ppm/mV at ss with the current-fed
       rail); trim loads retuned from a prediction of all 32 positions. Later the regulated rail's
       driver in triode gave 749 ppm/mV at ss, and the source-gate loop broke the lane's operating
       point and was taken back; with a 96-fin pass device 400 ppm/mV at ss (ring_supply deck
       outside signoff). Not met; the CI figures stand in ``signoff/pending``.
     - Project rows ring_supply, trim_step_min, trim_step_max and trim_gap.
   * - L7
     - CI took 55 minutes on 8 cores (237 CPU minutes): each bench started three ngspice runs,
       so 18 ran on 8 cores, and the lane repeated every block deck before its own.
     - breaks the 30-minute CI target
     - The lane runs only the ring deck before its clock-path deck and lane; the blocks bench
       runs two decks at a time; every transistor deck solves with KLU (the edge deck's first
       400 ps in 37 s against 81 s with the default solver, the same waveform to seven digits;
       the lane's clock-path deck about a quarter faster). Not met: a lane bench still takes
       more than 30 minutes at one corner.
     - Printed rows blocks_elapsed and lane_elapsed in every run.
   * - L8
     - Found in the repaired lane at tt: a correction reached the sampling clocks 4.6 UI after
       its edge pulse, because clock_trim put two restoring ring stages and the half-UI stage
       between a ring phase and its sampler. The first correction of a burst landed in preamble
       bit 5, and a single 1 in burst B was sampled at its very end by a clock that still
       carried the correction of a transition four bits earlier.
     - breaks prbs7 and the word aligner's premise
     - One of the two restoring stages removed (0.5 UI less; without both the operating point
       at ff failed); the aligner closes on the preamble's 1-to-0 (see below). The trim steps
       lost their 10% window and are listed.
     - The lane at every corner; trim_step_min, trim_step_max and trim_gap.

Review of the word aligner change
---------------------------------

The plan's word aligner places payload bit 0 three bits after the first 0-to-1 transition that
follows idle. In the transistor lane the first correction of a burst reaches the samplers near
preamble bit 5, where it decided bit 5 twice and moved the payload a bit late. The changed rule
places payload bit 0 after the first 1-to-0 that comes within three bits of that 0-to-1, and
three bits after the 0-to-1 when none does. The change was reviewed against the specification
alone, with no other part of the design: both rules were applied to every single event in the
preamble and to the cases below by a script that was not kept, and the unit tests in
``tests/test_bits.py`` repeat the single events under the final rule.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - No.
     - Case
     - Result
     - Covered by
   * - W1
     - A bit of the preamble's 11 decided twice or skipped (the transistor lane's case).
     - Plan's rule one bit off; changed rule right.
     - ``test_align_through_one_preamble_event``
   * - W2
     - A 1 read in place of the preamble's closing 0, with the payload starting with 1.
     - An unbounded search runs into the payload (up to 8 bits off, or no 1-to-0 at all on
       all-ones data). The search is therefore bounded to three bits, and the payload is then
       placed as the plan's rule places it.
     - ``test_align_with_the_closing_zero_read_as_one_falls_back``
   * - W3
     - A 1 read inside the zeros at bits 1 to 3, a 0 read in place of bit 6, the closing 0
       doubled or skipped, and a 1 read in place of it before a payload starting with 0.
     - Both rules miss; the changed rule misses bit 6 where the plan's did not.
     - Listed misses in ``test_align_through_one_preamble_event``.
   * - W4
     - A doubled bit 5 followed by payload X gives the same bits as a misread bit 7 followed by
       payload 0X, which need places one bit apart.
     - No rule on this preamble handles both, so the rule rests on which errors the lane makes:
       slips where the first correction lands, which the lane shows at bit 5.
     - The transistor lane's first good bit and errors at every corner.
   * - W5
     - The first correction landing at bit 7 or later (4.6 UI after the pulse plus the pulse's
       1 UI latency, 25% more at a slow corner).
     - Both rules fail.
     - The clock path is shortened by 0.5 UI. The lane bench prints the bit of burst B at which
       the first correction lands (first_correction_bit, the interval farthest from 1 UI within
       the preamble) at every corner.

The review's further conditions are covered as follows. The count of bursts whose run of 1s is
not two bits long, the re-arming of the aligner after a burst, bursts at each of the 16 places of
the 8:16 word and back-to-back bursts with gaps of 0, 1, 2 and 4 bits are deser16's unit cases
(preamble_fault_count, rearm_after_burst, every_place_in_the_word, back_to_back_bursts). The
shortest clock pulse at the samplers over burst B, its first correction included, is the lane's
project row lane_clock_pulse.

Review of the trained lane
--------------------------

The lane with its logic, frequency loop and model was rerun from a clean clone at commit
b76fbf6 (tt, ss and ff), its ss lane and its gating and edge decks were read, and the netlists of
gated_ring, edge_detector, ring_dac, clock_trim and input_stage were read. At ss the lane slipped a
bit and read 58 errors of 127 (first good bit 32, phase error 0.214 UI, eye 0.10 UI), while the
model read none. Under four fixed mismatch seeds at tt two seeds read 59 and 80 errors and two did
not run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 16 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In the ss lane of b76fbf6 an isolated 1 of 0.80 UI at the slicer gave two pulses 0.74 UI
       apart. The second read the window while the first event still held the ring, which stands
       at its due stage about to switch, so the edge looked about 0.55 UI late, the far window
       took it, and the payload read 58 errors after a bit slip. The window boundaries are set by
       gates at vdd: the locked phase was 0.80 UI at tt and 1.04 UI at ss.
     - breaks prbs7_errors, first_good_bit, phase_error at ss
     - A pulse captured while a correction is pending or in progress takes the window after the
       one in progress in Gray order, through pass gates at the window flops. A busy node, pulled
       low by the capture, the late pulse and the event and recharged by a weak pmos, stays up
       about 0.5 UI past the event at tt. The hold latch closes for the event only, and the event
       is the late pulse itself. The capture instant from the replica rail is not built, so the
       ss windows still start about 0.15 UI early.
     - Project row gating_far_window (two-edge gating deck: lateness -0.4 to +0.4 UI, second
       transition 0.6, 0.8 and 1.0 UI later) at every corner, with the sampling interval after
       each pair; ``tests/test_gating.py``.
   * - T2
     - The XOR's pull-downs were gated by the raw outputs of the cross-coupled shifters (1 fin,
       60 nm pmos), so a pulse ended on the slower rising output: the widest pulse was 0.79 UI at
       ss against the 0.25 UI design, and 1 of 94 transitions made no pulse. With the pull-down
       made the exact complement alone, a 0.535 UI bit at ss still lost its second pulse, because
       a falling-data pulse starts only once the later pair's slow rise from the previous
       transition has arrived.
     - breaks the ss lane; lengthens the event of T1
     - The XOR's pull-down is the exact complement of its pull-up, and each shifter's pull-up
       runs through a pmos gated by the shifter's own input, so every XOR input edge is driven.
       The delay cells' load went from 0.25 to 0.19 fF to keep the late pulse near one ring stage.
     - The edge deck at every corner with a lone 0 of 0.9 UI and a lone 1 of 0.7 UI at the source
       (0.47 to 0.69 UI at the slicer): edge_missed_pulses 0, and the pulse and late widths.
   * - T3
     - The model took ideal windows of plus or minus 0.5 UI, events of no length, and used the
       gating sweep's far-window residual (0.349 UI at ss) as the shortfall of every small
       correction. With the ss figures of b76fbf6 it read 0 errors where the transistors read 58,
       and its ss eye was 0.121 UI against 0.10 UI.
     - breaks eye_width_agreement, margin_agreement; hides the ss slip
     - The correction law takes the late pulse's delay, the event's length and the unfolded
       landing of the realigned clock, and the far-window boundary from the gating sweep. A pulse
       during an event reads the held ring (the ring of b76fbf6) or takes the next window (the
       ring after T1), set by the parameter gating_event_advance. Edge pulses closer than their
       width merge. Small and far corrections each fall short by their own residual.
     - ``tests/test_model_lane.py``: with the ss figures of b76fbf6 (``tests/cases/model``) the
       held-ring rule slips on burst B (36 errors, first good bit 119, no passing training
       setting) and the next-window rule reads no error at 32 arrival phases; plan values fail
       under the held-ring rule at ss only. The rows eye_width_agreement and margin_agreement
       from the lane bench at every corner.
   * - T4
     - The DAC's full scale is 1471 units and ss needs 1239 for 3.5 GHz. Under the four mismatch
       seeds at tt the code for 3.5 GHz moved from 435 to 336 to 978, a current ratio of 0.89 to
       1.61, so a die like the 978 seed needs about 2000 units at ss. Seed 13's ring deck found no
       operating point at code 820 and seed 12's clock-path deck had no sampling clock. Rerunning
       the ring deck with chosen threshold draws set to zero placed most of the spread in the
       unit, binary and bank sources, which run near weak inversion.
     - breaks prbs7_errors_mismatch, phase_error_mismatch
     - Attempt 1 (*Design failures*, Ring DAC under mismatch): banks and reference replicas of
       32 instances, units of 4, and loop and rail-copy amplifiers of parallel instances. The
       spread at tt fell by a fifth only, because the rail copies' offsets, the bias devices and
       the sources near weak inversion each move the code by about 50 to 120 codes on one seed.
       Sources in strong inversion have no headroom at 0.665 V beside their cascodes. Not made
       yet: a coarse range set first by the loop's search, or a wider DAC.
     - The ``dac_mismatch`` bench at tt and ss: the ring deck on the four seeds
       (dac_code_mismatch_low and dac_code_mismatch_high, codes 200 to 820) and the current
       into the held rail at every code (dac_monotonic), both listed in ``signoff/pending``.
   * - T5
     - The ring moves 412 ppm per mV of supply at ss (79 at tt, 1111 at ss with passives -15%),
       because the sources run in triode, vgp comes from a diode to vdd and the rail driver's gain
       is about 6. The loop corrects only after 8192 idle clk_ctrl cycles, and 1.8 mV of supply
       change between two windows uses the slack of cid64 at ss.
     - breaks cid64_sampling_error in service at ss
     - Not made yet: sources in saturation, vgp set by the loop, a driver with 40 dB or more of
       loop gain with the 1 pF as its dominant pole.
     - ring_supply (150 ppm/mV) at every corner, listed in ``signoff/pending``.
   * - T6
     - About 17 to 20 gates at vdd lie between a data transition and the sampling clock, 1.3 to
       1.5 UI that does not scale with the UI; the trained position moved 17 of 32 steps from tt
       to ss. A slice trained at 25 C that reaches 105 C, or whose supply sags 5%, is estimated
       to sample 0.15 to 0.27 UI off centre, and burst_seq never retrains.
     - phase_error and timing_margin in service
     - Measured with the codes held and the DAC retuned (Sampling drift after training): at tt
       the point moves 0.057 UI late at 105 C, 0.060 UI at 0.665 V and 0.105 UI at both, and at
       ff 0.092 UI from 0 C to 105 C. Periodic retraining between bursts is built in the logic
       and run on the model in the logic bench, and tracking rails are not built.
     - ``make drift``, outside CI; listed as retraining in ``signoff/pending``.
   * - T7
     - The input stage was biased by a resistor to vdd with resistor loads: its DC gain was 24.4,
       13.7 and 32.5 V/V at tt, ss and ff, and its tails lost headroom at 0.665 V.
     - narrows short bits at ss
     - A constant-gm bias (a beta multiplier whose resistor sets the reference's gm, so each
       stage's gm follows 1/R as its load does) with a start-up path, and more first-stage bleed
       so the second stage's tail keeps 0.12 V at ss. The edge deck's operating point converges
       without a nodeset. The bias does not widen the bits at the slicer: the channel and the
       Vref code narrow them at ss, and the 0.53 UI bit of the review was the first bit of the
       1010 pattern after idle, not a PRBS7 bit.
     - Project row edge_shortest_bit (shortest PRBS7 bit at the slicer, 0.65 UI or more) at
       every corner; input_stage_ac prints the gain in V/V and dB and the peaking.
   * - Start-up
     - With vdd ramped from 0 in 500 ps the ring rail fell to 0.22 V and the ring stopped; at ss
       and 0 C the ring deck's operating points needed source stepping.
     - a slice that does not start from its supply
     - One attempt, taken out (*Design failures*): a comparator-held start-up path started the
       ring, but left the held-rail decks' first points unsolved.
     - ``make startup`` ramps vdd from 0 in 100 ns at tt, ss and ff and on the four seeds at tt,
       outside CI; listed as dac_startup in ``signoff/pending``.

Review of the retraining change
-------------------------------

Periodic retraining adds the retrain_interval register, the retrain due flag and a start bit in
control. A retrain tracks the two edges of the trained arc in windows of eight positions and goes
on to the whole training search when a window holds no edge. The change was reviewed against the
specification and the change alone (its RTL, its cases and its Retraining section of the
datasheet). Every case below runs in the logic bench, on commit 466e4b3. A case that fails is kept
as a listed miss with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - No.
     - Case
     - Result
     - Covered by
   * - RT1
     - A retrain started before the first training, with an interval of 1 block.
     - Pass. The start is ignored, the trainer stays idle and no retrain becomes due.
     - ``retrain_ignored_before_training``
   * - RT2
     - Retrain due and a start after a failed calibration, and retrain due after a retrain
       ended by a burst time-out.
     - Pass. Retrain due stays clear, the start is ignored and gate_en stays low.
     - ``retrain_ignored_after_cal_fail``, ``retrain_burst_timeout``
   * - RT3
     - Start calibration and start retraining in the same write, from reset and on a trained
       slice whose eye has moved 8 positions.
     - Pass. Calibration runs and trains at the model's setting, and no retrain starts.
     - ``calibration_and_retrain_in_one_write``
   * - RT4
     - The interval rewritten during the count: 6 blocks shortened to 3 after 2 blocks, then 0,
       then 2, then 40 while retrain due is set.
     - Fail. The shortened interval, the write of 0 and an interval already passed behave as the
       datasheet states. Writing 40 clears retrain due, although the datasheet keeps it set until
       a retrain starts or 0 is written, because the flag is a compare of the count with the
       interval and is not held.
     - ``retrain_interval_rewritten_during_the_count``
   * - RT5
     - The count at its top with an interval of 65535 blocks (76.7 ms). The block count is set
       to 65533 after training, because the full interval is too long to simulate.
     - Pass. Retrain due rises and holds for 4 more blocks, and the count stops at 65535.
     - ``retrain_due_at_the_top_of_the_count``
   * - RT6
     - Edges through position 0: an eye on positions 1 to 12 moved 3 early (low window 29 to 4),
       and an eye on 18 to 30 moved 3 late (high window 27 to 2).
     - Pass. Both are tracked in 16 bursts to the model's setting, (3, 33) and (27, 32).
     - ``retrain_low_edge_through_position_0``, ``retrain_high_edge_through_position_0``
   * - RT7
     - Two moves of 3 positions in turn, so that the second step starts from edges that the
       first step found.
     - Pass. The trained position goes from 12 to 9 to 6, 16 bursts each, with the Vref code
       kept.
     - ``retrain_follows_two_moves``
   * - RT8
     - An eye narrower than the windows: 6 positions wide (the model's input stage at 5.3 GHz),
       trained at 11 and moved 3 early.
     - Fail. The low window (positions 5 to 12) ends on a failing position, so the retrain falls
       back and takes 136 bursts, with the right setting (8, 32). A move of d positions is found
       only in an eye of 4 + d positions or more, so the datasheet's move of 3 needs 7 positions
       (0.22 UI).
     - ``retrain_of_a_narrow_eye`` (listed miss)
   * - RT9
     - An eye moved by more than 3 positions.
     - Pass. A move of 4 or more leaves the window all failing or all passing, so the step falls
       back. An edge that a window does find is an edge of the one eye in the UI, so tracking
       cannot settle on a wrong point.
     - ``retrain_falls_back_after_a_large_move`` (8 positions)
   * - RT10
     - A retrain started during an eye scan, and a scan started during a retrain.
     - Pass. The retrain start is ignored and the scan completes with the trained setting kept.
       The scan fails at once and the retrain completes in its 16 bursts.
     - ``retrain_and_scan_exclude_each_other``
   * - RT11
     - A read with no burst after 5 of the 16 tracking reads.
     - Pass. The retrain ends with burst_timeout and cal_fail, gate_en is low and the trained
       register is unchanged. Note that train_done stays set beside cal_fail, a pair that a
       failed calibration never shows, and the datasheet does not state the pins after a failed
       retrain.
     - ``retrain_burst_timeout``
   * - RT12
     - A retrain started while a burst is received, with the eye moved 3 early.
     - Fail. The burst in progress is judged as the first read of the low window although it was
       read at the old trained position, so the window passes throughout and the retrain falls
       back (135 further reads). The datasheet requires an idle bus, but the start is neither
       deferred nor ignored.
     - ``retrain_started_during_a_burst``
   * - RT13
     - An ordinary read issued during a retrain.
     - Not exercised. The logic cannot tell it from a training read, and the datasheet forbids
       it. A failing burst inside a window's passing run would move the found edge by up to 3
       positions with no fall-back.
     - None.
   * - RT14
     - A retrain started with manual mode on, at the trained setting.
     - Fail. Every read is taken at the manual setting, so the low window passes throughout,
       the retrain falls back, and the whole search trains at (0, 31) with no cal_fail. That
       setting fails once manual mode is cleared.
       The datasheet requires bit 5 clear, but the start is not ignored as it is during a scan.
     - ``retrain_in_manual_mode``
   * - RT15
     - Reset after 4 of the 16 tracking reads.
     - Pass. The retrain register, the interval, train_done, cal_fail and gate_en all clear, and
       a later start with an interval of 1 block is ignored.
     - ``reset_in_the_middle_of_a_retrain``
   * - RT16
     - The FLL losing lock during a retrain: the ring slowed to 0.75 of the plan's curve while
       the retrain waits for reads.
     - Pass. Tracking walks dac_code up by 17 codes or fewer per window of 8192 cycles and
       saturates after 44 windows (0.41 ms) in the bench run, which ends the retrain with
       cal_fail, fll_lock low and gate_en low. With reads at the training rate the loop gets no
       idle window, so only the training_timeout bounds a retrain on a ring that has drifted
       away.
     - ``retrain_loses_lock``
   * - RT17
     - A retrain that gets no training reads.
     - Pass. The training_timeout, counted from the start of the retrain, ends it with cal_fail.
     - ``retrain_without_reads_times_out``

RT4, RT12 and RT14 were mended in the logic after the review. Retrain due is now held until a
retrain starts, the interval is written 0 or calibration leaves the trained state; a start written
during a burst waits until the bus has been idle for three cycles, after the checker has judged
that burst; and a start in manual mode is ignored, as during an eye scan. Their cases pass in the
logic bench of the clean-clone run of commit b4163c5 (0 failures in 34 cases). RT8 is a limit of the tracking step, which the datasheet now states: a move of 3
positions is found in an eye of 7 positions or more, and a narrower eye falls back to the whole
search. Its case stays in as a listed miss.

Review of the lane at the corners
---------------------------------

The clean-clone run of commit a61395c (SIGNOFF OPEN, 15 of 25 binding rows met) was read row by
row with the netlists of gated_ring, edge_detector, ring_cells and ring_dac and the gating,
two-edge, demultiplexer and dac_mismatch decks. The gating and two-edge decks of that run's netlist
were also run with the late pulse taken from edge detector cells 5 and 9 (0.5 UI) in place of 5
and 7, at tt, ss and ff. A second reviewer then tried to break the proposed fixes of C1 to C3, and
its findings are folded into C1, C2 and C8. Findings marked open are not built yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss the correction is cut short by the event: the gating deck at code 815 leaves a
       single-transition residual of 0.447 UI and a dense one of 0.475 UI (0.031 and 0.038 at tt),
       so the model finds no passing setting, the logic ends in cal_fail and the lane reads 40
       errors with a first good bit of 110. A 0.5 UI late pulse cuts the ss residuals to 0.009 and
       0.067 UI, but 9 of 99 late pulses of 0.6 UI pairs merge, 9 of 27 pairs take the far window
       at tt and ss, and the event runs 0.73 to 1.27 UI. With a longer event and today's busy tail
       (0.5 UI at tt, 0.9 UI at ss past the event) busy lasts about 1.9 UI at ss, so the second
       edge of a two-bit run after a long run (1.75 to 1.80 UI apart) takes window k+1.
     - prbs7_errors, prbs7_bits_checked, first_good_bit, timing_margin, cid64_sampling_error,
       eye_width_agreement, margin_agreement at ss
     - Built: each stage's hold and force come from an event latch of its own, set by the
       buffered late pulse in that stage's window and reset after a ring-rail cell, busy bridged
       from the capture to each event's end signal. Three attempts recorded in *Design failures*.
       In hand runs of the decks on the netlist of commit 932e470 the ss sweep residual fell
       from 0.447 to 0.027 UI and busy lasts at most 1.57 UI, but the dense ss residual is 0.072
       UI, and at ss and ff the second event of a 0.6 UI pair still finds the first window. In
       the clean-clone run of commit 1c6f2fb the model trains at ss (margin 0.255 UI), the logic
       calibrates, and the ss lane reads burst B without an error (first good bit 5), but its
       phase error is 0.132 UI against 0.12 and the model's eye differs from it by 123%.
     - gating_acquired and gating_far_window at every corner; the new rows gating_events (per
       stage events, missed ones counted), gating_busy (at most 1.6 UI) and gating_run_window
       (the two-bit-run deck, spacings 1.6 to 2.2 UI at lateness -0.3 to +0.3 UI); the ss lane.
       The unmet ones are pending.
   * - C2
     - The windows are not centred on the locked edge: the far-window boundary is 0.58, 0.40 and
       0.63 UI at tt, ss and ff (0.5 UI for ideal windows). Moving a tap along the replica chain
       moves every corner alike (ss stays 0.18 UI below tt, ff 0.23 UI above ss), because the
       spread lives in the vdd gates that differ between the capture path and the release path.
     - margin against ISI and jitter inside a burst; the far-window choices of the crossings
     - Not met. The window is read from ph0 and ph2, the pair that brings the boundary nearest
       0.5 UI, with dummy loads on ph4 and ph6; the paths are not matched gate for gate. In the
       hand runs on commit 932e470 the boundary is 0.373, 0.628 and 0.626 UI at tt, ss and ff,
       and with forces up to 0.63 UI at tt the shortest clock is 1.40 UI. The hold reach, the
       clk_rx constraint and the clock-pulse bound are not derived again yet.
     - The project row window_centre on gating_far_window_ui within 0.4 to 0.6 UI at every
       corner. Pending, with gating_pulse.
   * - C3
     - The DAC fights mismatch with accuracy where it needs range: the dac_mismatch bench reads a
       full scale of 74.8 to 124.7 uA over the four seeds at tt and codes for 3.5 GHz of 164 to
       693 at tt and 470 to 1114 at ss. At ss the ring rail needs 0.50 V at 0.665 V, which leaves
       165 mV for source, cascode and switch.
     - prbs7_errors_mismatch, phase_error_mismatch, dac_code_mismatch_low and _high
     - Open. A coarse range in overlapping bands that the FLL sets before its fine search, a fine
       DAC monotonic within a band by construction, and headroom from a ring stage sized for
       3.5 GHz at about 0.42 V at ss.
     - The dac_mismatch rows and the mismatch lane; a logic case of the band search. Pending.
   * - C4
     - The eye scan's model ran on plan values (``model.parameters.corner_like``), so the
       eyescan rows did not come from each corner's block simulations.
     - eyescan_width, eyescan_height
     - The training bench now runs the lane bench's calibration on the same deck-fed model (ring
       deck, the model's block decks beside the clock-path deck, latency matched from that deck),
       then the real logic's calibration and bist_scan in Icarus. The plan-value run stays as
       ``make training_plan``, outside CI.
     - The eyescan rows from the training bench at every corner.
   * - C5
     - The eye scan measured the clock recovery at the edge of its height: eyescan_height was
       22.5% at ff, because at Vref codes 27, 28, 43 and 44 the edge detector, which shared the
       samplers' threshold, saw 16 to 20 of burst B's slicer transitions too short for a pulse.
     - eyescan_height at ff
     - The edge path compares the pad against its own Vref DAC at edge_vref_code, which the logic
       holds at the trained or manual code while a scan moves vref_code; the model takes its
       edge crossings at that code. Its own review is the next table.
     - eyescan_height at every corner; the logic case scan_of_a_wrapped_eye checks the held code
       at every read of a scan; the model's unit test test_edge_path_held_at_the_trained_vref.
   * - C6
     - The demultiplexer's margins were its stimulus: demux_setup and demux_hold read 0.8 UI at
       every corner, the cap of the deck's bank search, and the retime figures were the deck's own
       clock offsets, so a doubled wire load could not move them.
     - demux_setup, demux_hold, the wire-load report
     - The data-to-clock offset of each retiming stage is swept to its failing point by
       bisection to 0.01 UI, and the margins so found are printed.
     - demux_setup and demux_hold at every corner; a known-answer test of the search.
   * - C7
     - The README reached its results after about 150 lines, and its tables came from commit
       b4163c5 while ``signoff/pending`` carried f3deb0d.
     - a reader cannot find the figures
     - The README opens with the slice, its block diagram and one results table that
       ``bench/datasheet_table.py`` writes from the last clean-clone run and that names it; the
       description moved to ``doc/design.rst``.
     - Read. The generator's tests in ``tests/test_datasheet_table.py``.
   * - C8
     - The replica rail's offset against the ring rail: the ring driver and the replica and trim
       buffers are separate copy amplifiers of the master rail, each about 6 to 9 mV sigma, 8.5 to
       12.9 mV between two copies, which at about 0.6% a mV scales every replica delay by 5 to 8%
       sigma: 0.04 to 0.08 UI sigma on the boundary and the same share of the trim step.
     - the window boundary, the event length and the trim step on a real die
     - Open. Copy amplifiers with 2 mV sigma or less, or a per-die calibration of the replica rail
       against the ring by the FLL's counter; not built. ``make replica_mismatch`` ran on commit
       c6b410f (*Replica rail mismatch*): no seed gave the whole table, and on seeds 12 and 14
       the gating sweep made forces only, so the ring did not lock onto the data.
     - The gating, two-edge and trim decks on the four mismatch seeds at tt, with recorded
       results; the lane_mismatch rows. Pending.
   * - C9
     - On a fresh clone ``make lane`` ran the benches with the machine's python3, which has no
       cocotb, so the lane bench failed at the logic's calibration after half an hour of decks.
     - a newcomer's first run fails
     - The Makefile makes the virtual environment from ``requirements.txt`` on first use and runs
       every target in it; ``.ci/run`` calls ``make test``.
     - A clean clone with an empty HOME and no environment.

Review of the per-stage events
------------------------------

The change (C1): each stage's event from a latch of its own, timed by a ring-rail cell, the
window read from ph0 and ph2 with the next window taken from the flops, and the selection latches
held by NOR(late, start). One reviewer who had no part in it read only the specification and the
change (its description, the netlist diffs and the model and bench diffs) and ran the gating,
two-edge and two-bit-run decks and short decks of its own, eight ngspice runs in all, on the
second of the three attempts recorded in *Design failures*. The third attempt, which is kept,
was built with P4 in hand and answers parts of P1, P2 and P5. Its figures are from hand runs of
the decks on the netlist of commit 932e470.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The second edge of a 1.6 UI two-bit run takes window k+1 at every corner (7 of 28 runs at
       tt). Busy fell 0.03 UI before the second capture at tt, so gating_busy passed at 1.575 UI
       while the function failed.
     - gating_run_window; the PRBS7 rows where ISI shortens a run
     - Partly: an event's leg of busy is released by its end signal, two gates before the event
       ends. The kept attempt reads 2, 8 and 4 of 28 at tt, ss and ff. The limit of gating_busy
       stays the specification's 1.6 UI; the function is held by gating_run_window.
     - gating_run_window at every corner. Pending.
   * - P2
     - The selection latch does not take the second window of a 0.6 UI pair at ss: it needs
       about 0.33 UI and is open for 0.17 UI between the two late pulses, so the second start
       fires the first stage again. At ff 4 of 27 pairs of one data polarity fail.
     - gating_events, gating_far_window at ss and ff
     - Partly: a light stored pair with separate drivers. The kept attempt still misses 9 and 4
       events at ss and ff. Closing the latches only while the NAND3s evaluate is not built.
     - gating_events and gating_far_window at every corner. Pending.
   * - P3
     - At ss the next window from the flops reaches them too late for a 0.6 UI pair: busy rises
       0.43 UI after the first pulse (the capture clock and two gates), and the next window
       passes two 2-fin pass gates in series.
     - gating_events, gating_far_window at ss
     - Open: busy from the pulse itself, and a wider next-window path.
     - The two-edge deck at ss. Pending.
   * - P4
     - Busy dropped between the capture and the start, about 0.13 UI at ss and 0.26 UI at ff, so
       the second capture of a short bit could read the ring.
     - the window choice of bits of 0.6 to 0.9 UI
     - Fixed in part: busy is bridged by the late pulse and by the start. Dips remain at the
       handover from the capture to the late pulse at tt and ff (38 and 95 in the two-edge deck,
       none at ss), now counted.
     - Row gating_busy_hold (dips of busy between a capture and its event). Pending.
   * - P5
     - The model held busy from the late pulse and ended it by the mean tail, so it took the
       right window for the 1.6 UI runs that the circuit missed.
     - the model's rows cannot show P1
     - Fixed in part: the model's busy starts at the capture. The tail is still the deck's mean,
       and no test compares the model's and the circuit's window choice case by case.
     - Unit tests of the model's busy law. The case-by-case comparison is open.
   * - P6
     - At ss the event latch sets 0.06 UI before the start falls, so a late pulse 4 ps shorter
       would give a partial hold.
     - gating_acquired and gating_events at ss under mismatch
     - Open: the event NAND driven from q instead of sb, or the latch set from late.
     - Not covered; a narrowed late pulse on the mismatch seeds is not built.
   * - P7
     - The boundary is 0.374 UI at tt, below window_centre, and at ss one sweep transition at
       the boundary got no correction (residual 0.428 UI).
     - window_centre at tt, gating_acquired at ss
     - Partly: the kept attempt corrects every ss sweep transition (sweep residual 0.027 UI), but
       its boundary is 0.373, 0.628 and 0.626 UI at tt, ss and ff.
     - window_centre and gating_acquired at every corner. Pending.
   * - P8
     - By reading: a busy span that overruns the next pulse is dropped from the busy figures,
       and the 1.6 UI limit has no setup time in it.
     - gating_busy cannot fail on the case it guards
     - Partly: busy is measured from its own event's start. An overrunning span is still left
       out, and the function is held by gating_run_window.
     - Unit tests of busy_spans and busy_dips.
   * - P9
     - A burst after idle meets the free-running ring; at ss the selection latch's late
       complement output holds a stage too long after a 0.75 UI bit.
     - prbs7_errors, first_good_bit at ss
     - Open: three attempts dropped.
     - The lane bench's single-burst deck; pending.

Review of the edge path's own Vref
----------------------------------

The change (C5): the logic drives edge_vref_code, held at the trained code while bist_scan moves
vref_code, and a second Vref DAC and input stage give the edge detector its own threshold; the
model takes its edge crossings at that code. One reviewer who had no part in it read only the
specification and the change (its description and the diff of the logic, logic bench and model)
and worked cases through it in Icarus and ngspice. The first fix below changed the circuit: the
edge select now keeps one shared input stage for both paths outside a scan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Two input stages have an offset between them that training cannot remove: over 11 mismatch
       seeds at tt the trip points of two copies differed by -55 to +50 mV, 28 mV rms (6.4 codes).
       With one stage both paths shared its offset and the Vref search cancelled it. On the tt
       deck-fed model an edge offset of +12 codes moved the trained Vref from 33 to 23 and cut
       margin_ui from 0.321 to 0.237 UI; on the plan values ±12 codes read 13 to 58 errors.
     - timing_margin, prbs7 rows and phase_error under mismatch
     - Fixed for normal reading: the edge select (spice/edge_select.sp) feeds the edge detector
       from the shared input stage outside a scan and from the edge path's own stage only while a
       scan runs. Open for the scan on a real die: the ring stays locked while the edge code lies
       within about 5 to 8 codes of the trained one (plan values), so the scan's edge code is to be
       centred before the scan.
     - The lane at every corner with edge_select low; pending ``scan_edge_centring``.
   * - E2
     - Manual mode changed the edge threshold during a scan: with manual_vref 41 the edge path
       read at 41 through a scan centred on 33, which reported a height of 11 from code 30 and a
       width of 9 with no fail flag (model: 16 from 25, and 12); switched on at read 40, the edge
       code jumped from 33 to 41 within one scan.
     - eye scan figures wrong without a flag
     - While the scan is busy edge_vref_code is the trained code whatever the manual mode.
     - Logic case scan_holds_the_edge_path_through_manual_mode.
   * - E3
     - The scan's height no longer shows the Vref range of normal reading: on the tt deck-fed model
       the scan passes codes 10 to 55 (46) where normal reading, with the edge threshold following
       Vref, passes 19 to 48 (30). With an edge offset the scan still reports 46 codes.
     - the scan cannot show a degraded edge path
     - No change: the specification holds the scan against the model's data eye, and the
       datasheet states that the scan's height is the data eye at the samplers, wider than the
       normal reading range. A scan mode with the edge following Vref is not built.
     - Datasheet, Eye scan.
   * - E4
     - At ss the deck-fed model passes nowhere (C1), so the logic ends in cal_fail and the training
       bench prints no eyescan figure at ss, where the plan values gave 4.5 and 10.1%.
     - eyescan_width and eyescan_height at ss
     - No change: the eyescan rows must come from the corner's own block figures, so they stand
       in ``signoff/pending`` at ss until C1 is fixed.
     - Pending ``macgate:spec:eyescan_width`` and ``eyescan_height``.
   * - E5
     - The training bench repeats the lane bench's ring deck, block decks and clock-path deck,
       about 11.5 minutes at tt, where it took 11 CPU seconds on plan values.
     - CI time
     - Fixed: the blocks, lane and training benches of one sign-off run share every deck whose
       inputs are the same (``bench/deck_store.py``). A deck is keyed by its text, side files,
       header, cells and start-up file; the first bench to ask runs it under a lock, and the others
       wait and take copies of its files and figures. In a hand run of the three benches at tt with
       one store, each common deck ran once and the figures equal those of the clean-clone run of
       997a9eb (timing_margin 0.327282 UI, eyescan_width 1.17575%).
     - Unit tests of the store (tests/test_deck_store.py). The clean-clone run of 97a78ff took
       59 minutes on 8 cores (997a9eb: 79), its spec stage 44 minutes (65).

Found sound: vref_code, edge_vref_code and edge_select change on the same clk_ctrl edge between
bursts and reset to 32, 32 and 0 with no unknown output; a scan that ends, aborts or fails never
moves the edge code; the trainer's Vref search moves both codes, which is right because normal
reading does; the scan's height is never more than one code above the model's data eye (201.2
against 200.5 mV at tt, 82.7 against 83.0 mV at ff); the model reduces exactly to the shared path
when both codes are equal; the second stage adds 3.7 to 4.3 fF to the 200 fF pad and about
0.93 mW (0.07 pJ/bit), and 347 transistors to the lane's 2,866.
