# Macgate

Macgate is the read-data receiver slice of a GDDR6-style memory-controller PHY. It receives
14 Gb/s single-ended pseudo-open-drain (POD) data from a DRAM with no strobe, recovers a clock
from every burst with a quarter-rate gated ring oscillator that an edge detector pulls onto each
data transition, samples the data with four StrongARM latches and delivers eight bits per
1.75 GHz cycle. It is built on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.70 V within
5%, over 0 to 105 C, as a pre-layout design. The unit interval (UI) is 71.43 ps.

```
 DRAM model        channel                 pad_term         input_stage              sampler x4      demux
 40 ohm pull-down --trace + package--+-- 200 fF, 60 ohm --> diff pair vs vref --+--> SA0..SA3 --> 4:8 retime --> rxd[7:0], clk_rx
 0.5 pF pad         7 dB at 7 GHz          to vddq (odt)         ^              |        ^ clk0..3       ^ clkdiv
                                                              vref_dac          v        |
                                                                          edge_detector --> gated_ring --> clock_trim (trim, phase_sel)
                                                                          pulse, late        ^ ph[7:0]         ^
                                                                                ^            | ring rail       | trim rail
                                                                                | replica    |                 |
                                                                                +------- ring_dac (current into a master ring,
                                                                                          copies of its rail voltage)
```

The input stage compares the pad with Vref in three differential stages and feeds the samplers
differentially and the edge detector at CMOS level. RC degeneration on its first pair (a zero
at 3.8 GHz) lifts the channel's loss near 7 GHz, within the 3 dB of peaking that the
architecture allows. Its tails are biased from a constant-gm reference (a beta multiplier with
a start-up path), so each stage's gm follows 1/R as its load resistor does and its gain holds
over process, supply and temperature. The table of figures below gives its peaking and the eye
at each corner.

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

The lane model in `model/` (channel, input stage, edge detector, gated ring with its correction
law, trim and samplers) closes the same loop in seconds. Its correction law takes the late
pulse's delay and the event's length from the two-edge gating deck, the unfolded landing of the
realigned clock and the far-window boundary from the gating sweep, and merges edge pulses closer
than their width. The blocks bench feeds it the corner's deck figures, trains it over the 32
phase positions and reads burst B at 32 arrival phases (`python3 -m model.lane --help`). The
lane bench runs the same block decks beside its transistor lane and compares the model with the
transistors at the lane's codes and burst B's arrival phase (`model/agreement.py`): the eye width
at the slicer input and the timing margin (the smallest distance from a decision instant to the
eye's edge, worst side of the worst sampler). The burst schedule lives in `model/schedule.py`.

## Logic

`macgate_ctrl` (SystemVerilog in `rtl/`, one module a file) runs the slice from the controller's
875 MHz clock. `deser16` turns the demultiplexer's eight bits per clk_rx cycle into 16-bit words
and aligns them on the preamble by the rule above, with `burst_words` words to a burst. It counts
bursts whose run of 1s before the closing 0 is not two bits (`preamble faults`) and re-arms at the
first 0 after a burst, so back-to-back bursts are found with no idle gap. `rx_fifo` carries each
word with its first and last flags to clk_ctrl through Gray-coded pointers. `prbs7` compares
every payload bit with its own generator from the register's seed and counts the errors of each
burst.

The frequency loop (`fll`) counts clk_rx cycles in a 4-bit Gray counter, the only clk_rx logic
that runs before lock, and adds the count seen on each clk_ctrl cycle to its window only when no
read was expected or in progress on that cycle and its neighbours, so reads closer than one window
still let it reach and keep lock. The 16-bit code (10 integer and 6 fraction bits) follows a
binary search of the integer bits with windows of 256 clk_ctrl cycles, four proportional steps of
4096 cycles whose gain the loop measures from its own steps, and checks of 8192 cycles until the
count is within two of its expected value (122 ppm). After lock it keeps tracking with 8192-cycle
windows of idle time. `mash2` adds the second-order dither of the fraction bits and clamps the sum
to 0 to 1023, so a loop saturated at either end of the DAC never wraps its code.

`burst_seq` holds the receive logic in reset until the loop has locked and for `settle_cycles`
after every phase_sel change, arms on rd_expect (gate_en high, the loop held), and times out a
burst whose first or last word does not come. `trainer` runs on training bursts of PRBS7: every
phase position (16 x phase_sel + trim) at Vref code 32, the middle of the longest passing arc on
the circular axis, then every Vref code there, the middle of the passing range, then the phase
positions again at that Vref. A setting passes when its burst reads no error. A loop that
saturates, a scan with no passing setting or a time-out ends calibration with cal_fail, gate_en
low and the receive logic in reset, never a hang.

Between bursts the slice is retrained on the controller's request. Once `retrain_interval` (in
units of 1024 clk_ctrl cycles, 0 for never) has run out since training or the last retrain,
`burst_seq` sets retrain due. The controller then starts a retrain from the control register and
issues training reads. The trainer reads eight positions around each edge of the trained arc at
the trained Vref code and moves the trained position to the middle of the edges it finds, so an
edge that moved by up to 3 positions is followed in 16 bursts. A window with no edge sends the
retrain on to the whole search, which ends with cal_fail when nothing passes.

`bist_scan` measures the eye around the trained setting on the same training bursts, judged by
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

### Flow

`flow/flow_bench.py` takes `macgate_ctrl` through the stock OpenROAD-flow-scripts flow of the
asap7 platform (`$FLOW_HOME`) with `flow/config.mk` and `flow/macgate_ctrl.sdc`, on two cores:
synthesis in Yosys with read_slang at the slow corner, floorplan, placement, clock tree, global
and detailed routing, then extraction and timing at the slow and fast corners (CORNERS = slow
fast, the platform's WC and BC NLDM Liberty), where the flow also repairs. The SDC is in ps. It
constrains clk_rx at 535 ps, the shortest cycle that a 0.5 UI realignment gives at 1.75 GHz, and
clk_ctrl at 1143 ps, with 5% early and late derates on cells and nets. The crossings (the FIFO's
and the FLL's Gray pointers, the fault count, the rx_run reset release, the quasi-static
registers) are bounded to 535 ps with -ignore_clock_latency and are not timed for hold, and
rst_n is bounded the same way. Inputs and outputs have 20% of their clock's period as maximum
delay and 0 as minimum. After the final extraction `flow/corner_reports.tcl` writes the worst path
of each group at each corner, and the `flow` bench prints the entries of the detailed router's
DRC report as route_violations and the worst setup and hold slack at each corner in ns. Its run
lives in signoff's folder (or `build/flow` by hand) and nothing of it is committed. The flow
stops at its final report, so no GDS is written. The flow's `make lvs` fails as installed and
is not run, so the routed logic has no LVS and no DRC beyond the router's own.

| Figure (flow bench, clean-clone run of b4163c5, with the retraining logic) | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.045 | 0.309 |
| worst hold slack (ns) | 0.052 | 0.021 |

That run routed with no violation, in about 11 minutes on two cores. The one-corner OpenSTA check
below was made on the run of a35f919, before the retraining logic. The two-corner session
warns that the XOR, XNOR and half-adder arcs of the fast libraries are not found in the slow ones
(STA-1111); a one-corner OpenSTA run of the routed netlist and its SPEF with the slow libraries
alone gave the same 13.6 ps of setup and 52.2 ps of hold slack, and one with the fast libraries
alone 21.7 ps of hold slack against the flow's 21.8 ps (by hand, on that run's results). The planted fault
`tests/faults/flow_clk_rx_period.patch` transposes the clk_rx period to 353 ps, and signoff's
faults check caught it in the same run. Run by hand on a patched copy of commit 1579ca5, before
bist_scan joined the logic, it gave -0.108 ns of setup slack at the slow corner (fifo.full on
clk_rx), while the other four figures still met their rows.

### Registers

The register map of `macgate_ctrl` (23 registers on clk_ctrl) is in the Registers section of the
datasheet, `doc/datasheet.rst`. trim, phase_sel and vref_code change only between bursts,
whether from the trainer or from the manual register.

## Results

The datasheet, `doc/datasheet.rst`, holds the pins, registers, operating conditions and normal
operation of the slice, and a results table that `bench/datasheet_table.py` writes from a
sign-off run (`make datasheet RUN="..."` after `make signoff`).

The tables below come from the clean-clone run of commit b4163c5 (`.ci/run`, empty HOME, 54
minutes on 8 cores), which ended SIGNOFF OPEN with every row printed and every unmet one in
`signoff/pending`. A later clean-clone run, of commit f3deb0d after the DAC's instances were
averaged (65 minutes), also ended SIGNOFF OPEN. `signoff/pending` carries its figures, and these
tables have not been rewritten from it. Its ring deck put the code for 3.5 GHz at 429.9, 814.6 and
209.1 at tt, ss and ff, its lane read 0, 40 and 0 errors, and its ring supply sensitivity was 69,
400 and 29 ppm/mV. Its `dac_mismatch` bench read codes of 164 to 693 at tt and 470 to 1114 at ss
over the four seeds, and a smallest code step of -18.8 LSB. The b4163c5 run's lane bench,
schematic, burst B of 127 PRBS7 bits at the codes that the real logic found on each corner's
model (at ss, where the logic ends in cal_fail, at the clock-path deck's codes), with the model
at the lane's codes:

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors (bits read) | 0 (127) | 42 (124) | 0 (127) |
| first good bit | 1 | 109 | 1 |
| phase error at the decision instants, worst sampler (UI) | -0.070 | 0.106 | -0.069 |
| eye width, all samplers (UI) | 0.769 | 0.101 | 0.770 |
| energy per bit, termination apart (pJ) | 0.128 | 0.116 | 0.155 |
| eye width at the decision instants, model and transistors (UI) | 0.795, 0.769 | 0.013, 0.101 | 0.747, 0.770 |
| eye_width_error_pct, margin_error_pct | 3.4, 11.6 | 86.8, 97.6 | 3.1, 9.6 |
| codes: dac_code (mean of the dither), Vref code, trim, phase_sel | 430.9, 33, 4, 0 | 815 static, 37, 13, 1 | 209.8, 35, 4, 0 |
| model latency set from the clock-path deck (ps) | +5.4 | -43.2 | +4.7 |
| first correction: bit of burst B, interval (UI); shortest clock pulse (UI) | 4, 1.52; 1.77 | 5, 0.84; 1.51 | 4, 1.50; 1.61 |

Its blocks bench, schematic, with the model's rows from the same bench's decks and its own
clock-path deck:

| Figure | tt | ss | ff |
|---|---|---|---|
| gating deck: residual (UI), largest correction (UI) | 0.038, 0.44 | 0.482, 0.384 | 0.044, 0.445 |
| gating deck: shortest clock pulse (UI) | 1.593 | 1.502 | 1.679 |
| two-edge deck: far-window choices of 27 | 1 | 4 | 0 |
| edge deck: missed pulses of 100, shortest PRBS7 bit at the slicer (UI) | 0, 0.840 | 0, 0.709 | 0, 0.831 |
| edge path jitter from the edge_path_noise deck (ps rms) | 0.386 | 0.498 | 0.374 |
| input stage: DC gain (V/V), peaking (dB) | 23.7, 2.61 | 16.4, 2.90 | 27.4, 1.91 |
| model: timing margin at 1e-12 (UI), sampling error after 64 equal bits (UI) | 0.322, 0.155 | none | 0.274, 0.176 |
| ring supply sensitivity (ppm/mV) | 79 | 412 | 41 |

The frequency loop, the real logic on the model's ring from each corner's ring deck, locked
within 3.4 to 12.8 us and 2.5 to 26.6 ppm at every corner at 0 and 105 C; the logic bench read 0
failures in 34 cases, one listed miss (retrain_of_a_narrow_eye) and 0 unknowns after reset; the
flow routed with no violation, 0.045 ns of setup slack at the slow corner and 0.021 ns of
hold slack at the fast one.

The lane reads burst B without an error at tt and ff at the codes that the real logic trained on
the model. The trainer takes the middle of the model's passing arc. In the lane bench's model
at tt (hand run on commit de221cb, with the same latency shift of 5.4 ps) that arc runs from
position 24 through 0 to 16, while the model's own phase error is smallest near position 6, so
the lane samples about 0.05 UI early of the eye centre (phase error -0.070 UI, worst sampler). At ss
the edge pulse no longer gives the gated ring a correction that locks (the capture instant is
still set by gates at vdd), so the model passes nowhere, the logic ends in cal_fail, and the ss
lane, run at the clock-path deck's codes, reads 42 errors; `signoff/pending` lists every open
row. The mismatch lane gave no figure: seeds 11, 12 and 13 read 63, 7 and 77 errors and seed 14's
lane deck found no first point (in the run of f3deb0d, seeds 11 and 13 read 68 and 74 errors and
seeds 12 and 14 found no first point). `doc/lane_eye_tt.png` and `doc/phase_trace_tt.png` come from the
clean-clone run of fecf932 and have not been made again.

The lane bench calibrates as the slice does. After the ring deck it runs the block decks behind
the model at its corner, three at a time, beside the clock-path deck (burst A alone through the
lane at trim 0 and Vref code 32). The model's clock-path latency is then set from that one deck of
the whole clock path: the difference between burst A's mean decision phase in the deck and in the
model is added to the model's data delay (model_latency_shift_ps). The real macgate_ctrl then
calibrates in Icarus on that model: the FLL on the ring deck's curve and the trainer on the
model's decisions of burst B.
The transistor lane then reads bursts A and B at the trained position and Vref, with the DAC's
code pins following the logic's dithered dac_code, one value per clk_ctrl cycle, taken from the
cycles after training (lane_dither_mean_code and lane_dither_span). Where the logic ends in
cal_fail, as it does on the ss model, the lane runs at the ring deck's code, held static, and at
the Vref and position that the clock-path deck gives by centring burst A's mean phase, so that
its rows keep their figures, and the bench prints
a note and lane_codes_from_logic = 0. The eye and phase error are folded on the samplers' decision instants, each clock crossing
plus the aperture deck's figure at that corner. The lane bench also prints the sampling-clock intervals and
the shortest clock pulse over burst B, from its first bit in the preamble, where the first
correction lands (project row lane_clock_pulse, 1.5 UI or more). `make training_trace` draws the
calibration's record (`doc/training_trace_tt.png`).

The lane's own burst cases (`make lane_cases`, outside CI, `doc/lane_cases.rst`) read burst B
at tt with no error at arrival phases 0, 0.25, 0.37, 0.5 and 0.75 UI and from a second PRBS7 seed
(schematic, commit 05fb267). Only the first correction of a burst, inside the preamble, takes a
sampling-clock interval outside 0.8 to 1.2 UI (0.61 UI at 0.5, up to 1.48 UI at 0.37).

### Training and the eye scan

The training bench (`bench/training_bench.py`) runs the real macgate_ctrl in Icarus around the
model's ring and lane at each corner. The FLL locks, the trainer trains on the model's decisions
and bist_scan then reads the trained row and column. The lane takes the corner-like values of
`model.parameters.corner_like` (plan values moved by the corner's passives, gate delays and FLL
residual), not the corner's deck figures, because the decks take tens of CPU minutes; the ring's
curve is the plan's. The bench prints this as a note. It is bounded by clk_ctrl cycles and takes
about 10 CPU seconds a corner.

The scan's width in UI sums, over its passing positions, half the trim step to either neighbour
from the model's trim delays (clock_trim_delay_ui), and its height in mV is its count of Vref
codes times the ladder step of 0.00625 vdd. The model's eye, which the scan is held against, is
measured on the model's waveforms at the trained setting and never passes through the samplers'
decisions or a bit comparison. Its width is the decision eye of `model/margin.py`, the slicer
input's threshold crossings folded on the decision instants of burst B's payload. Its height is
the vertical opening of the input stage's filtered pad voltage, the level that Vref is compared
with, at the same decision instants (the lowest 1 less the highest 0, sampler offsets referred to
the pad). Both errors are 100 |scan - model| / model. The scan is also held against the model's
own passing settings at the same bursts, which checks the logic rather than the eye: the project
row eyescan_logic counts the scan's width, first position, height and lowest code that differ from
the longest passing arc and run of the model's own bit comparison, and must read 0. The figures below come from `signoff sim
signoff/macgate.toml training --corner NAME` on commit ae09e49 (model with the real logic):

| Figure | tt | ss | ff |
|---|---|---|---|
| trained position, Vref code | 12, 33 | 11, 30 | 12, 35 |
| scan width, positions (UI) | 12 (0.375) | 9 (0.281) | 15 (0.469) |
| model eye width (UI) | 0.368 | 0.294 | 0.471 |
| eyescan_width_error_pct | 1.9 | 4.5 | 0.6 |
| scan height, codes (mV) | 15 (65.6) | 11 (45.7) | 14 (64.3) |
| model eye height (mV) | 70.5 | 50.9 | 83.0 |
| eyescan_height_error_pct | 6.9 | 10.1 | 22.5 |
| eyescan_logic_misses | 0 | 0 | 0 |

The height misses the specification's 20% at ff. The scan moves Vref under a running clock
recovery. At ff, Vref codes 27 and 28 (and 43 and 44) leave 16 to 20 of burst B's slicer
transitions too short to make an edge pulse, so the ring drifts and the burst reads errors,
although the static opening at the trained instants still holds at those levels. The scan's
height is therefore the eye of the slicer and clock recovery together, which the static opening
does not contain.

`doc/eye_scan_tt.png` is generated by `bench/eye_scan_plot.py` (`make eye_scan`), which runs a
full scan of 2048 points at tt in the same way, in about 70 CPU seconds. It shows the scan's
passing map beside the model's eye (the filtered pad folded on the trained decision instants,
with the model's eye as a box and the scan's trained row and column as points). The picture in
the tree comes from `python3 bench/eye_scan_plot.py doc/eye_scan_tt.png` on commit 83092f2,
where 139 of the 2048 points pass.

### Sampling drift

The gates at vdd in the clock path do not follow the UI, so the trained sampling point moves as
the die's temperature and supply change after training. `make drift` runs the clock-path deck at
each corner with Vref, trim and phase_sel held from its own training and the DAC retuned to
3.5 GHz at the moved condition (schematic, burst A, outside CI). At tt the point moves late by
0.057 UI at 105 C, 0.060 UI at 0.665 V and 0.105 UI at both, and at ff by 0.092 UI from 0 C to
105 C. This exceeds the 0.06 UI at which the design needs periodic retraining between bursts or
tracking rails. Retraining is built in the logic (above) and tracking rails are not. The document on sampling drift in `doc/` gives every
figure, and the conditions that failed.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, python3
with the packages in `requirements.txt` (cocotb among them), OpenROAD-flow-scripts with its asap7 platform at
`$FLOW_HOME` (with Yosys and OpenROAD on PATH) for the flow bench, and `signoff`, the sign-off command installed on this machine.
Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, in a clone:

```
make lane      # the transistor lane at tt; leaves build/plots/lane_eye.png and channel_loss.png
make lane_cases  # the transistor lane at tt with burst B at five arrival phases and a second PRBS7 seed
make logic     # the logic bench: cocotb cases of macgate_ctrl around the model, and the reset test
make fll       # the frequency loop around the model's ring, tt devices and supply at 0 and 105 C
make training  # the real logic trained on the model and the eye scan, at tt, ss and ff
make eye_scan  # a full eye scan at tt, drawn as doc/eye_scan_tt.png
make datasheet RUN="signoff run of commit abc1234"   # the datasheet's results table from build/signoff/macgate
make flow      # the stock OpenROAD flow of the logic on asap7, routing violations and slack
make drift     # the sampling point trained at tt, ff and ss, its codes held as temperature and supply move
make startup   # the DAC and ring from a 100 ns supply ramp at tt, ss and ff and on four mismatch seeds
make crossed   # the blocks bench at the four crossings of process, supply, temperature and passives
make training_trace  # the lane bench's calibration record at tt, drawn as doc/training_trace_tt.png
make test      # the unit tests, then signoff run signoff/macgate.toml, whole, then the pending list
```

`.ci/run` makes a virtual environment with `requirements.txt` and runs `make test`.

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `macgate_rx.sp` connects them |
| `rtl/` | `macgate_ctrl` and its modules, synthesisable SystemVerilog |
| `bench/decks/` | block decks of the blocks bench |
| `bench/models/` | bench models, not IP: DRAM driver and channel (generated by `model/channel.py`) |
| `bench/macgate_bench.py`, `bench/mismatch.py` | the command benches `blocks`, `lane`, `lane_mismatch` (the lane with fixed-seed threshold mismatch on every transistor) and `dac_mismatch` (the DAC's code for 3.5 GHz and its current at every code on the same seed numbers, drawn over the DAC and ring alone) |
| `bench/ring_startup.py`, `bench/startup.toml` | the DAC and ring from a supply ramp (`make startup`), by their own configuration outside `signoff/` so that CI does not run them |
| `bench/lane.py`, `bench/gating.py`, `bench/edge_pulses.py`, `bench/sampler_offsets.py` | the lane and its clock-path deck, the gating and ring-activity decks, the edge deck, the sampler offsets from fixed mismatch seeds |
| `bench/lane_cases.py`, `bench/lane_cases.toml` | the lane's burst cases at tt, by their own configuration outside `signoff/` so that CI does not run them |
| `bench/fll_bench.py`, `bench/fll_tb/` | the `fll` bench: the ring deck, then the real loop in Icarus around the model's ring |
| `bench/logic_bench.py`, `bench/logic/` | the `logic` bench: cocotb cases of `macgate_ctrl` around the model's ring and lane, and the reset test |
| `bench/training_bench.py`, `bench/eye_scan_plot.py`, `bench/training_plot.py` | the `training` bench (calibration and bist_scan on the model, the scan against the model's eye), the full scan's picture and the calibration trace |
| `flow/` | the `flow` bench: the stock OpenROAD flow's configuration, SDC and per-corner reports |
| `model/` | the lane model (pad, input stage, edge detector, gated ring, trim, samplers, `lane.py`), the ring's frequency against code (`ring_frequency.py`), the timing rows (`margin.py`), the eye scan's conversions and the model's eye (`eye_scan.py`), channel by ABCD matrices, waveform reading, bit comparison, eye and energy measures |
| `signoff/` | configuration, locked limits, pending list |
| `bench/datasheet_table.py` | the datasheet's results table from a sign-off run's `spec/values.csv` and `report.json` |
| `doc/` | datasheet, design review, design failures, crossed corners, sampling drift, plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
