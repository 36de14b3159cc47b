Design of the slice
===================

This document describes how the slice works. Its pins, registers and results are in the
datasheet, and every figure named here names the run that made it.

Data path and clock recovery
----------------------------

The input stage compares the pad with Vref in three differential stages and feeds the samplers
differentially. RC degeneration on its first pair (a zero at 3.8 GHz) lifts the channel's loss
near 7 GHz, within the 3 dB of peaking that the architecture allows. Its tails are biased from a
constant-gm reference (a beta multiplier with a start-up path), so each stage's gm follows 1/R as
its load resistor does and its gain holds over process, supply and temperature.

The input stage's CMOS output drives the edge detector through the edge select. While the
built-in eye scan moves the samplers' Vref, the select hands the edge detector to a second copy of
the input stage on its own Vref DAC at edge_vref_code, which the logic holds at the trained code,
so the gated ring stays locked to the data and the scan measures the data eye rather than the
reach of the clock recovery. Outside a scan one input stage feeds both paths, so its offset is
common to them and training removes it; the two stages' offsets differ by about 28 mV rms, which
the scan's edge path does not trim. The select is two inverters with transmission gates between
them, whose rise and fall delays stay within 0.4 ps over the corners.

The DAC pushes its current into a free-running master ring built of the gated ring's own stages.
A driver holds the gated ring's rail, which carries 1 pF of decoupling, at the master's rail
voltage, so a hold or force changes the gated ring's current but not its rail. The edge
detector's delay cells and the trim's delay cells run from unity-gain buffered copies of the same
voltage, so their delays stay fixed fractions of a UI. The edge detector's cells are unlatched
inverters of 1/8 UI, sized to pass an isolated bit of 0.6 UI. Their level shifters drive both
edges (each pull-up runs through a pmos gated by the shifter's own input) and the XOR's pull-down
is the exact complement of its pull-up, so a pulse ends on a fast edge. Every data transition
makes a pulse; the ring captures a Gray-coded window of its forced phases at the pulse's edge,
and a second pulse one ring stage later holds the sampling stage that is due and forces the
stage before it. The due sampling phase then lands a fixed delay after the data transition
whether the ring was early or late. A pulse that comes while a correction is pending or in
progress would read the held ring early, so while a busy node is up (from the capture through
the event and about 0.5 UI past it at tt) the window flops take the window after the one in
progress, in Gray order. clock_trim passes each ring phase through one trim stage (0.5 UI plus up to
15/32 UI), a restoring stage and, with phase_sel high, one more half-UI stage, so a correction
reaches the samplers a few UI after its pulse. The first correction of a burst can therefore decide a bit of the
preamble's 11 twice or skip it, and the word aligner places payload bit 0 after the preamble's
closing 1-to-0 when it comes within three bits of the 0-to-1, else three bits after the 0-to-1.

The lane model in ``model/`` (channel, input stage, edge detector, gated ring with its correction
law, trim and samplers) closes the same loop in seconds. Its correction law takes the late
pulse's delay and the event's length from the two-edge gating deck, the unfolded landing of the
realigned clock and the far-window boundary from the gating sweep, and merges edge pulses closer
than their width. The blocks bench feeds it the corner's deck figures, trains it over the 32
phase positions and reads burst B at 32 arrival phases (``python3 -m model.lane --help``). The
lane bench runs the same block decks beside its transistor lane and compares the model with the
transistors at the lane's codes and burst B's arrival phase (``model/agreement.py``): the eye width
at the slicer input and the timing margin (the smallest distance from a decision instant to the
eye's edge, worst side of the worst sampler). The burst schedule lives in ``model/schedule.py``.

Logic
-----

``macgate_ctrl`` (SystemVerilog in ``rtl/``, one module a file) runs the slice from the controller's
875 MHz clock. ``deser16`` turns the demultiplexer's eight bits per clk_rx cycle into 16-bit words
and aligns them on the preamble by the rule above, with ``burst_words`` words to a burst. It counts
bursts whose run of 1s before the closing 0 is not two bits (``preamble faults``) and re-arms at the
first 0 after a burst, so back-to-back bursts are found with no idle gap. ``rx_fifo`` carries each
word with its first and last flags to clk_ctrl through Gray-coded pointers. ``prbs7`` compares
every payload bit with its own generator from the register's seed and counts the errors of each
burst.

The frequency loop (``fll``) counts clk_rx cycles in a 4-bit Gray counter, the only clk_rx logic
that runs before lock, and adds the count seen on each clk_ctrl cycle to its window only when no
read was expected or in progress on that cycle and its neighbours, so reads closer than one window
still let it reach and keep lock. The 16-bit code (10 integer and 6 fraction bits) follows a
binary search of the integer bits with windows of 256 clk_ctrl cycles, four proportional steps of
4096 cycles whose gain the loop measures from its own steps, and checks of 8192 cycles until the
count is within two of its expected value (122 ppm). After lock it keeps tracking with 8192-cycle
windows of idle time. ``mash2`` adds the second-order dither of the fraction bits and clamps the sum
to 0 to 1023, so a loop saturated at either end of the DAC never wraps its code.

``burst_seq`` holds the receive logic in reset until the loop has locked and for ``settle_cycles``
after every phase_sel change, arms on rd_expect (gate_en high, the loop held), and times out a
burst whose first or last word does not come. ``trainer`` runs on training bursts of PRBS7: every
phase position (16 x phase_sel + trim) at Vref code 32, the middle of the longest passing arc on
the circular axis, then every Vref code there, the middle of the passing range, then the phase
positions again at that Vref. A setting passes when its burst reads no error. A loop that
saturates, a scan with no passing setting or a time-out ends calibration with cal_fail, gate_en
low and the receive logic in reset, never a hang.

Between bursts the slice is retrained on the controller's request. Once ``retrain_interval`` (in
units of 1024 clk_ctrl cycles, 0 for never) has run out since training or the last retrain,
``burst_seq`` sets retrain due. The controller then starts a retrain from the control register and
issues training reads. The trainer reads eight positions around each edge of the trained arc at
the trained Vref code and moves the trained position to the middle of the edges it finds, so an
edge that moved by up to 3 positions is followed in 16 bursts. A window with no edge sends the
retrain on to the whole search, which ends with cal_fail when nothing passes.

``bist_scan`` measures the eye around the trained setting on the same training bursts, judged by
the same error count. It is started from the scan register after calibration, takes the trained
position and Vref code as its centre, and steps through the 64 Vref codes and, within each, the 32
phase positions, one burst per point. A point passes when its burst reads no error, and a burst
that times out counts as a failing point. With bit 1 of the scan register set, only the trained
row and the trained column are read (95 bursts in place of 2048). The width is the longest
passing arc of the trained row on the circular axis, so an arc through positions 31 and 0 is one
eye, and the height is the longest passing run of Vref codes in the trained column. The passing
positions of the last completed row can be read while the scan runs. While the scan is busy its
own setting replaces the trained or manual one, applied between bursts as always, and the trained
setting returns when it ends. A scan with no passing point in the trained row or column ends with
its fail flag. A scan started with the loop unlocked, during calibration or after cal_fail fails at
once, and one that loses lock or outlasts the training time-out fails too, so it never hangs.

Flow
----

``flow/flow_bench.py`` takes ``macgate_ctrl`` through the stock OpenROAD-flow-scripts flow of the
asap7 platform (``$FLOW_HOME``) with ``flow/config.mk`` and ``flow/macgate_ctrl.sdc``, on two cores:
synthesis in Yosys with read_slang at the slow corner, floorplan, placement, clock tree, global
and detailed routing, then extraction and timing at the slow and fast corners (CORNERS = slow
fast, the platform's WC and BC NLDM Liberty), where the flow also repairs. The SDC is in ps. It
constrains clk_rx at 535 ps, the shortest cycle that a 0.5 UI realignment gives at 1.75 GHz, and
clk_ctrl at 1143 ps, with 5% early and late derates on cells and nets. The crossings (the FIFO's
and the FLL's Gray pointers, the fault count, the rx_run reset release, the quasi-static
registers) are bounded to 535 ps with -ignore_clock_latency and are not timed for hold, and
rst_n is bounded the same way. Inputs and outputs have 20% of their clock's period as maximum
delay and 0 as minimum. After the final extraction ``flow/corner_reports.tcl`` writes the worst path
of each group at each corner, and the ``flow`` bench prints the entries of the detailed router's
DRC report as route_violations and the worst setup and hold slack at each corner in ns. Its run
lives in signoff's folder (or ``build/flow`` by hand) and nothing of it is committed. The flow
stops at its final report, so no GDS is written. The flow's ``make lvs`` fails as installed and
is not run, so the routed logic has no LVS and no DRC beyond the router's own.

The flow bench's slack and routing figures are in the datasheet's results table. The flow runs on eight
threads. A signoff sim of the flow bench on the tree of eba30cf routed with no violation in
12 minutes, 6 of them (37 CPU minutes) in the detailed router. The one-corner OpenSTA
check below was made on the run of a35f919, before the retraining logic. The two-corner session
warns that the XOR, XNOR and half-adder arcs of the fast libraries are not found in the slow ones
(STA-1111); a one-corner OpenSTA run of the routed netlist and its SPEF with the slow libraries
alone gave the same 13.6 ps of setup and 52.2 ps of hold slack, and one with the fast libraries
alone 21.7 ps of hold slack against the flow's 21.8 ps (by hand, on that run's results). The planted fault
``tests/faults/flow_clk_rx_period.patch`` transposes the clk_rx period to 353 ps, and signoff's
faults check caught it in the same run. Run by hand on a patched copy of commit 1579ca5, before
bist_scan joined the logic, it gave -0.108 ns of setup slack at the slow corner (fifo.full on
clk_rx), while the other four figures still met their rows.

Calibration in the lane bench
-----------------------------

The lane bench calibrates as the slice does. After the ring deck it runs the block decks behind
the model at its corner, three at a time, beside the clock-path deck (burst A alone through the
lane at trim 0 and Vref code 32). The model's clock-path latency is then set from that one deck of
the whole clock path: the difference between burst A's mean decision phase in the deck and in the
model is added to the model's data delay (model_latency_shift_ps). The real macgate_ctrl then
calibrates in Icarus on that model: the FLL on the ring deck's curve and the trainer on the
model's decisions of burst B.
The transistor lane then reads bursts A and B at the trained position and Vref, with the DAC's
code pins following the logic's dithered dac_code, one value per clk_ctrl cycle, taken from the
cycles after training (lane_dither_mean_code and lane_dither_span). A single-burst deck runs
beside it: burst B alone after idle, with gate_en low until 0.53 ns before the burst as
burst_seq drives it, so that the burst meets the free-running ring as a burst after an idle
period does in service. It arrives 0.87 UI off the record's bit grid, half a UI from burst B's
own phase in the main deck. The lane's error,
bits-checked and first-good-bit figures are the worse of the two bursts, and the model reads
burst B alone at its 32 arrival phases as well. Where the logic ends in
cal_fail, as it does on the ss model, the lane runs at the ring deck's code, held static, and at
the Vref and position that the clock-path deck gives by centring burst A's mean phase, so that
its rows keep their figures, and the bench prints
a note and lane_codes_from_logic = 0. The eye and phase error are folded on the samplers' decision instants, each clock crossing
plus the aperture deck's figure at that corner. The lane bench also prints the sampling-clock intervals and
the shortest clock pulse over burst B, from its first bit in the preamble, where the first
correction lands (project row lane_clock_pulse, 1.5 UI or more). ``make training_trace`` draws the
calibration's record (``doc/training_trace_tt.png``).

The lane's own burst cases (``make lane_cases``, outside CI, ``doc/lane_cases.rst``) read burst B
at tt with no error at arrival phases 0, 0.25, 0.37, 0.5 and 0.75 UI and from a second PRBS7 seed
(schematic, commit 05fb267). Only the first correction of a burst, inside the preamble, takes a
sampling-clock interval outside 0.8 to 1.2 UI (0.61 UI at 0.5, up to 1.48 UI at 0.37).

Eye scan
--------

The training bench runs the lane bench's calibration on the same model: the ring deck, the
model's block decks beside the clock-path deck, and the model's clock-path latency set from that
deck. The real macgate_ctrl then calibrates in Icarus on that model (the FLL on the ring deck's
curve, the trainer on the model's decisions of burst B), and bist_scan reads the trained row and
column, one training burst per point, with the edge path held at the trained Vref code as the
logic holds it. ``make training_plan`` runs the same logic on the plan's corner-like values
(``model.parameters.corner_like``) in seconds, outside CI.

The scan's width in UI sums, over its passing positions, half the trim step to either neighbour
from the model's trim delays (clock_trim_delay_ui), and its height in mV is its count of Vref
codes times the ladder step of 0.00625 vdd. The model's eye, which the scan is held against, is
measured on the model's waveforms at the trained setting and never passes through the samplers'
decisions or a bit comparison. Its width is the decision eye of ``model/margin.py``, the slicer
input's threshold crossings folded on the decision instants of burst B's payload. Its height is
the vertical opening of the input stage's filtered pad voltage, the level that Vref is compared
with, at the same decision instants (the lowest 1 less the highest 0, sampler offsets referred to
the pad). Both errors are 100 |scan - model| / model. The scan is also held against the model's
own passing settings at the same bursts, with the edge path at the trained code, which checks the
logic rather than the eye: the project row eyescan_logic counts the scan's width, first position,
height and lowest code that differ from the longest passing arc and run of the model's own bit
comparison, and must read 0.

Before the edge path had its own Vref, the scan moved the edge detector's threshold with the
samplers'. On the plan values at ff (training bench on commit ae09e49), Vref codes 27, 28, 43 and
44 left 16 to 20 of burst B's slicer transitions too short for an edge pulse, so the ring drifted
and the scan's height (14 codes, 64.3 mV) fell 22.5% short of the model's eye (83.0 mV). With the
edge path held at the trained code the same run reads 18 codes, 82.7 mV and 0.4% (``python3
bench/training_bench.py --corner ff`` on the working tree of commit bc6248a, model with the real
logic).

``doc/eye_scan_tt.png`` is generated by ``bench/eye_scan_plot.py`` (``make eye_scan``), which runs
a full scan of 2048 points at tt on the plan values, in about 70 CPU seconds. It shows the scan's
passing map beside the model's eye (the filtered pad folded on the trained decision instants,
with the model's eye as a box and the scan's trained row and column as points). The picture in
the tree comes from ``python3 bench/eye_scan_plot.py doc/eye_scan_tt.png`` on commit 83092f2,
before the edge path had its own Vref, where 139 of the 2048 points pass.

Sampling drift
--------------

The gates at vdd in the clock path do not follow the UI, so the trained sampling point moves as
the die's temperature and supply change after training. ``make drift`` runs the clock-path deck at
each corner with Vref, trim and phase_sel held from its own training and the DAC retuned to
3.5 GHz at the moved condition (schematic, burst A, outside CI). At tt the point moves late by
0.057 UI at 105 C, 0.060 UI at 0.665 V and 0.105 UI at both, and at ff by 0.092 UI from 0 C to
105 C. This exceeds the 0.06 UI at which the design needs periodic retraining between bursts or
tracking rails. Retraining is built in the logic (above) and tracking rails are not. The document on sampling drift in ``doc/`` gives every
figure, and the conditions that failed.
