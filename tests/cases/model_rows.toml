# Rows for the model bench's least-margin rule, written for tests/test_model.py

[[spec]]
name   = "loop_bandwidth"
figure = "model.bw_mhz"
min    = 2
max    = 4

[[spec]]
name   = "phase_margin"
figure = "model.pm_deg"
min    = 50

[[spec]]
name    = "jitter_stretch"
figure  = "model.jitter_rms_ps"
max     = 12
stretch = true

[[spec]]
name   = "jitter"
figure = "model.jitter_rms_ps"
max    = 15

[[spec]]
name   = "ripple"
figure = "ripple.bw_mhz"
max    = 1
