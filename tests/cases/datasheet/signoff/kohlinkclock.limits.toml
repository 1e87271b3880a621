# ------------------------------------------------------------------------------
# kohlinkclock.limits.toml  Datasheet test case: two corners, nine rows
# ------------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.71
temp    = 125
res     = "high"
cap     = "high"

[[spec]]
name   = "ring_fmin"
figure = "ring.fmin_mhz"
max    = 570
unit   = "MHz"
about  = "Lowest ring frequency over bands and control window (transistors)"

[[spec]]
name   = "ring_fmax"
figure = "ring.fmax_mhz"
min    = 840
unit   = "MHz"
about  = "Highest ring frequency over bands and control window (transistors)"

[[spec]]
name   = "loop_crossover"
figure = "model.crossover_mhz"
min    = 2
max    = 4
unit   = "MHz"
about  = "Open-loop unity-gain frequency after trim, every N (model)"

[[spec]]
name    = "jitter_stretch"
figure  = "model.jitter_rms_ps"
max     = 12
unit    = "ps"
stretch = true
about   = "Integrated jitter, stretch goal (model)"

[[spec]]
name   = "reference_spur"
figure = "spur.ref_spur_dbc"
max    = -35
unit   = "dBc"
about  = "Reference spur from pump-and-filter ripple and ring gain (transistors)"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 14
unit    = "mW"
corners = ["tt"]
reason  = "power is stated at the typical corner"
about   = "Power in lock at 800 MHz (transistors)"

[[spec]]
name    = "duty_mismatch"
figure  = "buffer.duty_pct"
min     = 45
max     = 55
unit    = "%"
samples = 3
corners = ["tt", "slow"]
about   = "Output duty cycle under mismatch, no trim (transistors)"

[[spec]]
name    = "logic_failures"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "logic simulation has no process corner, so its bench runs once"
about   = "Failed checks of the self-checking logic bench around the model"

[[spec]]
name    = "pump_area"
figure  = "kc_pump.area_um2"
unit    = "um2"
stretch = true
about   = "Area of the drawn pump and sample-hold"
