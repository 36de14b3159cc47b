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

The DAC pushes its current into a free-running master ring built of the gated ring's own stages.
A driver holds the gated ring's rail, which carries 1 pF of decoupling, at the master's rail
voltage, so a hold or force changes the gated ring's current but not its rail. The edge
detector's delay cells and the trim's delay cells run from unity-gain buffered copies of the same
voltage, so their delays stay fixed fractions of a UI. The edge detector's cells are unlatched
inverters of 1/8 UI, which pass an isolated bit of 0.6 UI. Every data transition makes a pulse;
the ring captures a Gray-coded window of its forced phases at the pulse's edge, and a second
pulse one ring stage later holds the sampling stage that is due and forces the stage before it.
The due sampling phase then lands a fixed delay after the data transition whether the ring was
early or late.

The lane model in `model/` (channel, input stage, edge detector, gated ring with its correction
law, trim and samplers) closes the same loop in seconds. The blocks bench feeds it the corner's
deck figures, trains it over the 32 phase positions and reads burst B at 32 arrival phases
(`python3 -m model.lane --help`).

## Results

<!-- results begin -->
Made by `signoff run signoff/macgate.toml` on commit 986e936, verdict FAIL; schematic simulations (no layout is drawn on this kit). Each row's text is signoff's own: the worst figure over the corners it ran.

| Row | Status | Figure and corners (signoff) |
|---|---|---|
| channel_loss | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| prbs7_errors_typical | error | 1 of 1 runs gave no value: at tt, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/ciroot/main/build/signoff/macgate/spec/lane/tt/lane/lane/clock_path: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/lane/tt/command.log |
| prbs7_errors | error | 2 of 3 runs gave no value: at tt, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/ciroot/main/build/signoff/macgate/spec/lane/tt/lane/lane/clock_path: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/lane/tt/command.log |
| prbs7_bits_checked | error | 2 of 3 runs gave no value: at tt, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/ciroot/main/build/signoff/macgate/spec/lane/tt/lane/lane/clock_path: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/lane/tt/command.log |
| first_good_bit | error | 2 of 3 runs gave no value: at tt, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/ciroot/main/build/signoff/macgate/spec/lane/tt/lane/lane/clock_path: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/lane/tt/command.log |
| phase_error | error | 2 of 3 runs gave no value: at tt, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/ciroot/main/build/signoff/macgate/spec/lane/tt/lane/lane/clock_path: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/lane/tt/command.log |
| energy_per_bit | error | 1 of 1 runs gave no value: at tt, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/ciroot/main/build/signoff/macgate/spec/lane/tt/lane/lane/clock_path: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/lane/tt/command.log |
| prbs7_errors_mismatch | fail | there is no [[bench]] named lane_mismatch yet |
| phase_error_mismatch | fail | there is no [[bench]] named lane_mismatch yet |
| eye_width_agreement | fail | 3 of 3 runs gave no value: at ss, no line 'eye_width_error_pct = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 17 more); see build/signoff/macgate/spec/lane/ss/command.log |
| margin_agreement | fail | 3 of 3 runs gave no value: at ss, no line 'margin_error_pct = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 17 more); see build/signoff/macgate/spec/lane/ss/command.log |
| timing_margin | fail | 3 of 3 runs gave no value: at ss, no line 'margin_ui = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 255 more); see build/signoff/macgate/spec/blocks/ss/command.log |
| cid64_sampling_error | fail | 3 of 3 runs gave no value: at ss, no line 'cid64_error_ui = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 255 more); see build/signoff/macgate/spec/blocks/ss/command.log |
| fll_lock_time | fail | there is no [[bench]] named fll yet |
| fll_error | fail | there is no [[bench]] named fll yet |
| eyescan_width | fail | there is no [[bench]] named training yet |
| eyescan_height | fail | there is no [[bench]] named training yet |
| logic_failures | fail | there is no [[bench]] named logic yet |
| logic_cases | fail | there is no [[bench]] named logic yet |
| reset_unknowns | fail | there is no [[bench]] named logic yet |
| route_violations | fail | there is no [[bench]] named flow yet |
| setup_slack_slow | fail | there is no [[bench]] named flow yet |
| hold_slack_slow | fail | there is no [[bench]] named flow yet |
| setup_slack_fast | fail | there is no [[bench]] named flow yet |
| hold_slack_fast | fail | there is no [[bench]] named flow yet |
| trim_step_min | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| trim_step_max | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| trim_gap | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| ring_activity | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| demux_setup | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| demux_hold | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| ring_supply | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| gating_correction | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| gating_acquired | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| gating_order | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| gating_pulse | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| gating_interval_min | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| gating_interval_max | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| edge_missed_pulses | error | 2 of 3 runs gave no value: at tt, the command of bench blocks exited with 1: macgate_bench: deck edge failed in /tmp/ciroot/main/build/signoff/macgate/spec/blocks/tt/blocks/edge: Error: Transient op failed, timestep too small; see build/signoff/macgate/spec/blocks/tt/command.log |
| model_errors | fail | 3 of 3 runs gave no value: at ss, no line 'model_errors_max = number' was printed (only: t1, t4, mean, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 255 more); see build/signoff/macgate/spec/blocks/ss/command.log |
<!-- results end -->

The run of commit 986e936 stopped at the operating point of the edge deck and of the lane's
clock-path deck at tt and ff, so both benches gave figures at ss only; the cause is open and
stands first in `doc/failures.rst`. The figures of that run at ss (transistors, schematic, burst B
of 127 PRBS7 bits), read from the bench logs:

| Figure | ss |
|---|---|
| bit errors of 127 | 70 |
| first good bit | none in burst B |
| phase error, worst sampler (UI) | -0.128 |
| eye width, all samplers (UI) | 0.028 |
| energy per bit, termination apart (pJ) | 0.099 |
| termination energy per bit (pJ) | 0.137 |
| DAC code for 3.5 GHz, ring deck | 884 |
| Vref code, trim, phase_sel from the clock-path deck | 37, 0, 0 |
| gating deck: residual, sweep and dense data (UI) | 0.350, 0.161 |
| gating deck: shortest clock pulse, interval between corrections (UI) | 1.54, 1.001 to 1.008 |
| gating deck: ring frequency gated against free running (ppm) | +1571 |
| edge deck: transitions without a pulse | 5 of 94 |
| elapsed time of the lane bench (s) | 2071 |

`doc/lane_eye_ss.png` is the eye of burst B at ss from that run, folded on the recovered sampling
instants (`bench/plots.py`). `doc/phase_trace_ss.png` sets the first sampling instant after each
transition of burst B against the eye centre, from the lane model with its ss plan values (left,
`python3 -m model.lane --corner ss`, zero errors at all 32 arrival phases) and from the same
transistor run (right): the transistor ring wanders up to 0.4 UI where the model stays within
0.2 UI, which matches the gating deck's residual of 0.35 UI at ss.

Until the logic exists, the lane takes its DAC code from a frequency sweep of the ring deck at the
same corner (`ring_freq_code` deck) and its Vref, trim and phase_sel from the clock-path deck
(burst A at trim 0): Vref midway between the lowest one and the highest zero at the pad, and the
trim position that moves the mean sampling phase of burst A, taken on the circle of the bit grid,
to the middle of the bit. The rows that need the logic, the model and the flow stand
in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, python3 with the
packages in `requirements.txt`, and `signoff`, the sign-off command installed on this machine.
Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, in a clone:

```
make lane      # the transistor lane at tt; leaves build/plots/lane_eye.png and channel_loss.png
make test      # the unit tests, then signoff run signoff/macgate.toml, whole, then the pending list
```

`.ci/run` makes a virtual environment with `requirements.txt` and runs `make test`.

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `macgate_rx.sp` connects them |
| `bench/decks/` | block decks of the blocks bench |
| `bench/models/` | bench models, not IP: DRAM driver and channel (generated by `model/channel.py`) |
| `bench/macgate_bench.py` | the command benches `blocks` and `lane` |
| `bench/lane.py`, `bench/gating.py`, `bench/edge_pulses.py` | the lane and its clock-path deck, the gating and ring-activity decks, the edge deck |
| `model/` | the lane model (pad, input stage, edge detector, gated ring, trim, samplers, `lane.py`), channel by ABCD matrices, waveform reading, bit comparison, eye and energy measures |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
