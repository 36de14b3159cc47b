# Lane model cases

`ss_b76fbf6_blocks.json` holds the figures that the lane model reads, from the blocks bench of
commit b76fbf6 at ss (`signoff sim signoff/macgate.toml blocks --corner ss`, schematic, 0.665 V).
`extract_blocks.py` wrote it from that run's folder:

```
python3 tests/cases/model/extract_blocks.py build/signoff/macgate.sim.blocks/spec/blocks/ss 0.665 \
    tests/cases/model/ss_b76fbf6_blocks.json
```

Most figures are copied from the run's `blocks_figures.json`. The run's gating deck printed no
`gating_landing_ui` or `gating_far_window_ui`, so both are computed by the current
`gating_figures()` from that deck's waveform (`blocks/gating/ring.txt`, 3.01 UI and 0.64 UI).
`gating_late_delay_ui` is the edge deck's `edge_late_delay_ui` (0.53 UI). No deck of that commit
probes the event, so `gating_event_ui` is the mean width of the late pulses in the edge deck's
waveform (`blocks/edge/edge.txt`, 0.37 UI, the one merged pulse of 0.77 UI left out), which
leaves out the few gate delays between the late pulse and the event gates.
