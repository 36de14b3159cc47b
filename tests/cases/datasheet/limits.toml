kind = "models"

[[spec]]
name = "channel_loss"
figure = "blocks.channel_loss_db"
min = 7.0
max = 7.5
unit = "dB"
about = "Channel insertion loss at 7 GHz"

[[spec]]
name = "lane_errors"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 burst, bit errors, transistors"

[[spec]]
name = "phase_error"
figure = "lane.phase_error_ui"
max = 0.12
unit = "UI"
about = "Sampling-phase error, transistors"

[[spec]]
name = "timing_margin"
figure = "blocks.margin_ui"
min = 0.18
unit = "UI"
about = "Timing margin at an estimated 1e-12 error rate, model"

[[spec]]
name = "eye_agreement"
figure = "lane.eye_width_error_pct"
max = 20
unit = "%"
about = "Model against transistors, eye width"

[[spec]]
name = "termination_energy"
figure = "lane.termination_pj_per_bit"
stretch = true
unit = "pJ/bit"
about = "Termination energy per bit"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Setup slack, slow corner"
