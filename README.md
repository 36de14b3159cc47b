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
Made by `signoff run signoff/macgate.toml` on commit 6cc26e3, verdict FAIL; schematic simulations (no layout is drawn on this kit). Each row's text is signoff's own: the worst figure over the corners it ran.

| Row | Status | Figure and corners (signoff) |
|---|---|---|
| channel_loss | pass | 7.24826 dB (at least 7, at most 7.5) at tt; 3 values from 7.2483 to 7.2483 |
| prbs7_errors_typical | fail | 67 bits (at most 0) at tt |
| prbs7_errors | error | 1 of 3 runs gave no value: at ff, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/cifinal/build/signoff/macgate/spec/lane/ff/lane/lane/clock_path: doAnalyses: TRAN: Timestep too small; time = 1.3256e-10, timestep = 2.5e-24: trouble with node "vref_code0"; see build/signoff/macgate/spec/lane/ff/command.log |
| prbs7_bits_checked | error | 1 of 3 runs gave no value: at ff, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/cifinal/build/signoff/macgate/spec/lane/ff/lane/lane/clock_path: doAnalyses: TRAN: Timestep too small; time = 1.3256e-10, timestep = 2.5e-24: trouble with node "vref_code0"; see build/signoff/macgate/spec/lane/ff/command.log |
| first_good_bit | error | 1 of 3 runs gave no value: at ff, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/cifinal/build/signoff/macgate/spec/lane/ff/lane/lane/clock_path: doAnalyses: TRAN: Timestep too small; time = 1.3256e-10, timestep = 2.5e-24: trouble with node "vref_code0"; see build/signoff/macgate/spec/lane/ff/command.log |
| phase_error | error | 1 of 3 runs gave no value: at ff, the command of bench lane exited with 1: macgate_bench: deck lane failed in /tmp/cifinal/build/signoff/macgate/spec/lane/ff/lane/lane/clock_path: doAnalyses: TRAN: Timestep too small; time = 1.3256e-10, timestep = 2.5e-24: trouble with node "vref_code0"; see build/signoff/macgate/spec/lane/ff/command.log |
| energy_per_bit | pass | 0.109078 pJ/bit (at most 1) at tt |
| prbs7_errors_mismatch | fail | there is no [[bench]] named lane_mismatch yet |
| phase_error_mismatch | fail | there is no [[bench]] named lane_mismatch yet |
| eye_width_agreement | fail | 3 of 3 runs gave no value: at tt, no line 'eye_width_error_pct = number' was printed (only: t1, t2, railavg, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 242 more); see build/signoff/macgate/spec/lane/tt/command.log |
| margin_agreement | fail | 3 of 3 runs gave no value: at tt, no line 'margin_error_pct = number' was printed (only: t1, t2, railavg, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 242 more); see build/signoff/macgate/spec/lane/tt/command.log |
| timing_margin | fail | 3 of 3 runs gave no value: at tt, no line 'margin_ui = number' was printed (only: t1, t2, railavg, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 227 more); see build/signoff/macgate/spec/blocks/tt/command.log |
| cid64_sampling_error | fail | 3 of 3 runs gave no value: at tt, no line 'cid64_error_ui = number' was printed (only: t1, t2, railavg, ring_freq_200_ghz, ring_freq_512_ghz, ring_freq_820_ghz, ring_freq_1023_ghz, ring_code_3g5 and 227 more); see build/signoff/macgate/spec/blocks/tt/command.log |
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
| trim_step_min | fail | 0.011982 UI (at least 0.028125) at ss; 3 values from 0.011982 to 0.017966, 3 outside |
| trim_step_max | fail | 0.0366869 UI (at most 0.034375) at ff; 3 values from 0.033031 to 0.036687, 2 outside |
| trim_gap | fail | 0.0366869 UI (at most 0.034375) at ff; 3 values from 0.033031 to 0.036687, 2 outside |
| ring_activity | fail | 393.558 ppm (at most 300) at ss; 3 values from 36.199 to 393.56, 1 outside |
| demux_setup | pass | 0.8 UI (at least 0.3) at tt; 3 values from 0.8 to 0.8 |
| demux_hold | pass | 0.8 UI (at least 0.3) at tt; 3 values from 0.8 to 0.8 |
| ring_supply | fail | 306.201 ppm/mV (at most 150) at ss; 3 values from 15.013 to 306.2, 1 outside |
| gating_correction | pass | 0.451938 UI (at most 0.5) at ff; 3 values from 0.42119 to 0.45194 |
| gating_acquired | fail | 0.261038 UI (at most 0.05) at ff; 3 values from 0.10323 to 0.26104, 3 outside |
| gating_order | fail | 0 (at least 1) at ss; 3 values from 0 to 1, 1 outside |
| gating_pulse | fail | 0.168977 UI (at least 1.5) at ss; 3 values from 0.16898 to 1.4804, 3 outside |
<!-- results end -->

Lane figures of the same run (commit 6cc26e3, transistors, schematic, burst B of 127 PRBS7 bits),
read from each corner's bench log. The eye of burst B at tt, folded on the recovered sampling
instants, is `doc/lane_eye_tt.png`: the slicer input is clean, but the recovered clock does not
hold the data's phase yet, because the edge detector makes no pulse for many isolated bits.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors of 127 | 67 | 66 | no value: the clock-path deck stopped at 133 ps |
| first good bit | 111 | 116 | no value |
| phase error, worst sampler (UI) | -0.175 | 0.039 | no value |
| eye width, all samplers (UI) | 0.078 | 0.022 | no value |
| energy per bit, termination apart (pJ) | 0.109 | 0.091 | no value |
| termination energy per bit (pJ) | 0.177 | 0.137 | no value |
| DAC code for 3.5 GHz, ring deck | 420 | 788 | 200 |
| Vref code, trim, phase_sel from the clock-path deck | 35, 3, 0 | 37, 14, 1 | no value |
| CPU of the lane stage alone (s) | 1169 | 1117 | no value |

Until the logic exists, the lane takes its DAC code from a frequency sweep of the ring deck at the
same corner (`ring_freq_code` deck) and its Vref, trim and phase_sel from the clock-path deck's
measured latency (burst A at trim 0). The rows that need the logic, the model and the flow stand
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
| `bench/macgate_bench.py`, `bench/lane.py` | the command benches `blocks` and `lane` |
| `model/` | channel by ABCD matrices, waveform reading, bit comparison, eye and energy measures |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
