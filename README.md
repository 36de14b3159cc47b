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

### Registers

The register port runs on clk_ctrl. A write takes effect on the edge where csr_we is high, and
csr_rdata carries the register at csr_addr one clk_ctrl cycle after the address. Unused bits and
unused addresses read 0.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0x00 | control | RW | 0x0004 | bit 0 start calibration and bit 1 start training (write 1, one-cycle pulse, read 0); bit 2 odt_en; bit 3 gate override; bit 4 gate_en under override; bit 5 manual position and Vref |
| 0x01 | status | RO | 0x0000 | bit 0 fll_lock; bit 1 FLL searching; bit 2 FLL saturated; bit 3 train_done; bit 4 cal_fail; bit 5 burst_timeout; bit 6 calibration running; bit 7 FIFO overflow; bits 15:8 preamble fault count |
| 0x02 | fll_code | RO | 0x8000 | FLL code, 10 integer and 6 fraction bits |
| 0x03 | dac_code | RO | 0x0200 | dithered code at the DAC, bits 9:0 |
| 0x04 | trained | RO | 0x2000 | bits 4:0 trained position (16 x phase_sel + trim); bits 13:8 trained Vref code |
| 0x05 | applied | RO | 0x2000 | bits 3:0 trim, bit 4 phase_sel, bits 13:8 vref_code, as driven to the receiver |
| 0x06 | burst_words | RW | 0x0008 | words per burst, 1 to 15, bits 3:0 |
| 0x07 | check_bits | RW | 0x007F | payload bits compared per burst, bits 7:0 |
| 0x08 | prbs_seed | RW | 0x007F | PRBS7 state before payload bit 0, bits 6:0 |
| 0x09 | lock_timeout | RW | 0x1000 | FLL lock time-out in units of 16 clk_ctrl cycles (reset 65536 cycles, 74.9 us) |
| 0x0A | acquisition_timeout | RW | 0x0080 | clk_ctrl cycles from rd_expect to the first word, and from the first word to the last, before a burst time-out |
| 0x0B | training_timeout | RW | 0x1000 | time-out of the whole training in units of 1024 clk_ctrl cycles (reset 4.19 M cycles, 4.79 ms) |
| 0x0C | settle_cycles | RW | 0x0010 | clk_ctrl cycles that the receive logic stays in reset after a phase_sel change, bits 7:0 |
| 0x0D | burst_errors | RO | 0x0000 | bits 7:0 bit errors of the last completed burst (saturating at 255); bits 15:8 bits compared in it |
| 0x0E | manual | RW | 0x2000 | bits 4:0 position and bits 13:8 Vref code used while control bit 5 is set |

Start calibration searches the loop from scratch and starts the trainer once it has locked; start
training runs the trainer alone after the loop has locked. burst_timeout and cal_fail are cleared
by the next start. fll_lock stays set from the loop's check until the next start, or until
tracking finds the DAC saturated, which also sets status bit 2 and cal_fail. The gate override
sets gate_en directly for bench work, except after a failed calibration. trim, phase_sel and
vref_code change only between bursts, whether from the trainer or from the manual register.

## Results

<!-- results begin -->
Made by `signoff run signoff/macgate.toml` on commit fecf932, verdict OPEN; schematic simulations (no layout is drawn on this kit). Each row's text is signoff's own: the worst figure over the corners it ran.

| Row | Status | Figure and corners (signoff) |
|---|---|---|
| channel_loss | pass | 7.24826 dB (at least 7, at most 7.5) at tt; 3 values from 7.2483 to 7.2483 |
| prbs7_errors_typical | pass | 0 bits (at most 0) at tt |
| prbs7_errors | fail | 58 bits (at most 0) at ss; 3 values from 0 to 58, 1 outside |
| prbs7_bits_checked | pass | 127 bits (at least 127) at tt; 3 values from 127 to 127 |
| first_good_bit | fail | 32 (at most 8) at ss; 3 values from 0 to 32, 1 outside |
| phase_error | fail | 0.21423 UI (at most 0.12) at ss; 3 values from -0.065112 to 0.21423, 1 outside |
| energy_per_bit | pass | 0.120661 pJ/bit (at most 1) at tt |
| prbs7_errors_mismatch | error | 1 of 1 runs gave no value: at tt, the command of bench lane_mismatch exited with 1: macgate_bench: mismatch seed 12: no sampling instant in the window (np.float64(3.012573863746556e-09), np.float64(5.298288149460842e-09)); mismatch seed 13: deck ring_freq_code failed in /tmp/ciroot2/main/build/signoff/macgate/spec/lane_mismatch/tt/lane_mismatch/seed_13/ring: Error: Transient op fai; see build/signoff/macgate/spec/lane_mismatch/tt/command.log |
| phase_error_mismatch | error | 1 of 1 runs gave no value: at tt, the command of bench lane_mismatch exited with 1: macgate_bench: mismatch seed 12: no sampling instant in the window (np.float64(3.012573863746556e-09), np.float64(5.298288149460842e-09)); mismatch seed 13: deck ring_freq_code failed in /tmp/ciroot2/main/build/signoff/macgate/spec/lane_mismatch/tt/lane_mismatch/seed_13/ring: Error: Transient op fai; see build/signoff/macgate/spec/lane_mismatch/tt/command.log |
| eye_width_agreement | fail | 3 of 3 runs gave no value: at tt, no line 'eye_width_error_pct = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 19 more); see build/signoff/macgate/spec/lane/tt/command.log |
| margin_agreement | fail | 3 of 3 runs gave no value: at tt, no line 'margin_error_pct = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 19 more); see build/signoff/macgate/spec/lane/tt/command.log |
| timing_margin | fail | 0.0167424 UI (at least 0.18) at ss; 3 values from 0.016742 to 0.29208, 1 outside |
| cid64_sampling_error | pass | 0.203731 UI (at most 0.25) at ss; 3 values from 0.16922 to 0.20373 |
| fll_lock_time | pass | 12.784 us (at most 50) at ff temp=105; 6 values from 3.2971 to 12.784 |
| fll_error | pass | 32.178 ppm (at most 300) at ff temp=0; 6 values from 0.029189 to 32.178 |
| eyescan_width | fail | there is no [[bench]] named training yet |
| eyescan_height | fail | there is no [[bench]] named training yet |
| logic_failures | pass | 0 (at most 0) at tt |
| logic_cases | pass | 9 (at least 6) at tt |
| reset_unknowns | pass | 0 (at most 0) at tt |
| route_violations | fail | there is no [[bench]] named flow yet |
| setup_slack_slow | fail | there is no [[bench]] named flow yet |
| hold_slack_slow | fail | there is no [[bench]] named flow yet |
| setup_slack_fast | fail | there is no [[bench]] named flow yet |
| hold_slack_fast | fail | there is no [[bench]] named flow yet |
| trim_step_min | fail | 0.0275668 UI (at least 0.028125) at ss; 3 values from 0.027567 to 0.029543, 1 outside |
| trim_step_max | fail | 0.0581949 UI (at most 0.034375) at ss; 3 values from 0.0367 to 0.058195, 3 outside |
| trim_gap | fail | 0.0581949 UI (at most 0.034375) at ss; 3 values from 0.0367 to 0.058195, 3 outside |
| ring_activity | pass | 72.2807 ppm (at most 300) at ss; 3 values from 2.9979 to 72.281 |
| demux_setup | pass | 0.8 UI (at least 0.3) at tt; 3 values from 0.8 to 0.8 |
| demux_hold | pass | 0.8 UI (at least 0.3) at tt; 3 values from 0.8 to 0.8 |
| ring_supply | fail | 412.31 ppm/mV (at most 150) at ss; 3 values from 41.155 to 412.31, 1 outside |
| gating_correction | pass | 0.492795 UI (at most 0.5) at tt; 3 values from 0.44858 to 0.49279 |
| gating_acquired | fail | 0.348788 UI (at most 0.05) at ss; 3 values from 0.042011 to 0.34879, 2 outside |
| gating_order | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| gating_pulse | fail | 1.49479 UI (at least 1.5) at tt; 3 values from 1.4948 to 1.6501, 1 outside |
| gating_interval_min | pass | 0.98771 UI (at least 0.95) at ff; 3 values from 0.98771 to 1.0023 |
| gating_interval_max | pass | 1.00537 UI (at most 1.05) at ss; 3 values from 1.0038 to 1.0054 |
| edge_missed_pulses | fail | 1 (at most 0) at ss; 3 values from 0 to 1, 1 outside |
| model_errors | pass | 0 bits (at most 0) at tt; 3 values from 0 to 0 |
<!-- results end -->

In that run the transistor lane read burst B without an error at tt and ff; at ss it read 58
errors after a bit slip (doc/failures.rst). The frequency loop on the real logic came within
300 ppm of 3.5 GHz in 3.3 to 12.8 us at the three corners and both ends of the temperature range,
with at most 32 ppm left after 50 us (model's ring from each corner's ring deck). The logic bench ran
its 9 cases with no failure and no unknown output after reset. The lane and block figures of the
run, read from its bench logs (transistors and model as named, schematic, burst B of 127 PRBS7
bits; the model's rows are estimates with the jitter and offsets shown):

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors (bits read) | 0 (127) | 58 (127) | 0 (127) |
| first good bit | 5 | 32 | 0 |
| phase error, worst sampler (UI) | -0.065 | 0.214 | -0.045 |
| eye width, all samplers (UI) | 0.70 | 0.10 | 0.64 |
| energy per bit, termination apart (pJ) | 0.121 | 0.100 | 0.156 |
| termination energy per bit (pJ) | 0.177 | 0.137 | 0.223 |
| DAC code for 3.5 GHz, ring deck | 435 | 791 | 210 |
| Vref code, trim, phase_sel from the clock-path deck | 35, 7, 0 | 37, 8, 1 | 37, 8, 0 |
| ring supply sensitivity (ppm/mV) | 79 | 412 | 41 |
| gating deck: residual, sweep and dense data (UI) | 0.054, 0.033 | 0.349, 0.066 | 0.029, 0.042 |
| gating deck: shortest clock pulse (UI) | 1.495 | 1.650 | 1.541 |
| edge deck: transitions without a pulse | 0 of 94 | 1 of 94 | 0 of 94 |
| lane model with the corner's deck figures: errors at 32 arrival phases | 0 | 0 | 0 |
| input stage: DC gain, peaking (dB) | 24.4, 2.43 | 13.7, 2.72 | 32.5, 1.74 |
| model: eye width at the trained point (UI) | 0.739 | 0.121 | 0.709 |
| model: timing margin at 1e-12 (UI) | 0.292 | 0.017 | 0.289 |
| model: sampling error after 64 equal bits (UI) | 0.169 | 0.204 | 0.169 |
| ring stage jitter from .noise (ps) | 0.072 | 0.087 | 0.064 |
| sampler offset sigma, 12 seeds (mV) | 3.81 | 4.20 | 3.72 |
| elapsed time of the lane and blocks benches (s) | 2136, 1745 | 2041, 1702 | 2379, 1785 |

`doc/lane_eye_tt.png` is the eye of burst B at tt from that run, folded on the recovered sampling
instants (`bench/plots.py`). `doc/phase_trace_tt.png` sets the first sampling instant after each
transition of burst B against the eye centre, from the lane model with the same run's tt block
figures (left, zero errors at all 32 arrival phases) and from its transistor lane (right).

The logic exists, but the lane does not yet take its codes from it. It takes its DAC code from a
frequency sweep of the ring deck at the same corner (`ring_freq_code` deck) and its Vref, trim
and phase_sel from the clock-path deck (burst A at trim 0): Vref midway between the lowest one
and the highest zero at the pad, and the trim position that moves the mean sampling phase of
burst A, taken on the circle of the bit grid, to the middle of the bit. The rows that still need
the training bench, the mismatch lane and the flow stand in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, python3
with the packages in `requirements.txt` (cocotb among them), and `signoff`, the sign-off command installed on this machine.
Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, in a clone:

```
make lane      # the transistor lane at tt; leaves build/plots/lane_eye.png and channel_loss.png
make logic     # the logic bench: cocotb cases of macgate_ctrl around the model, and the reset test
make fll       # the frequency loop around the model's ring, tt devices and supply at 0 and 105 C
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
| `bench/macgate_bench.py`, `bench/mismatch.py` | the command benches `blocks`, `lane` and `lane_mismatch` (the lane with fixed-seed threshold mismatch on every transistor) |
| `bench/lane.py`, `bench/gating.py`, `bench/edge_pulses.py`, `bench/sampler_offsets.py` | the lane and its clock-path deck, the gating and ring-activity decks, the edge deck, the sampler offsets from fixed mismatch seeds |
| `bench/fll_bench.py`, `bench/fll_tb/` | the `fll` bench: the ring deck, then the real loop in Icarus around the model's ring |
| `bench/logic_bench.py`, `bench/logic/` | the `logic` bench: cocotb cases of `macgate_ctrl` around the model's ring and lane, and the reset test |
| `model/` | the lane model (pad, input stage, edge detector, gated ring, trim, samplers, `lane.py`), the ring's frequency against code (`ring_frequency.py`), the timing rows (`margin.py`), channel by ABCD matrices, waveform reading, bit comparison, eye and energy measures |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, design failures, crossed corners, plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
