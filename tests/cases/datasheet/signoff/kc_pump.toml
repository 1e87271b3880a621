# ------------------------------------------------------------------------------
# kc_pump.toml  Datasheet test case: the drawn pump
# ------------------------------------------------------------------------------

include = "signoff/kc_pump.limits.toml"

[library]
cells  = ["kc_pump"]
layout = "build/gds/{cell}.gds"

[[bench]]
name = "pump"
deck = "benches/pump.sp"
cell = ["kc_pump"]
