# ------------------------------------------------------------------------------
# kc_pump.limits.toml  Datasheet test case: the drawn pump's row
# ------------------------------------------------------------------------------

kind = "analog"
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
name   = "pump_charge_error"
figure = "pump.charge_error_pct"
max    = 10
unit   = "%"
cell   = "kc_pump"
about  = "Largest charge error per pulse on Cs (extracted layout)"
