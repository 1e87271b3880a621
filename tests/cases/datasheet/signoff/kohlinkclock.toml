# ------------------------------------------------------------------------------
# kohlinkclock.toml  Datasheet test case: cells and benches
# ------------------------------------------------------------------------------

include = "signoff/kohlinkclock.limits.toml"

[library]
cells     = ["kc_bias", "kc_pump", "kc_ring", "kc_buffer"]
schematic = "cells/{cell}.sp"

[[bench]]
name    = "ring"
command = "build/venv/bin/python benches/ring.py"
cell    = ["kc_bias", "kc_ring"]

[[bench]]
name    = "model"
command = "build/venv/bin/python benches/model.py"
cell    = ["kc_bias", "kc_pump", "kc_ring"]

[[bench]]
name    = "loop"
command = "build/venv/bin/python benches/loop.py"
cell    = ["kc_bias", "kc_pump", "kc_ring", "kc_buffer"]

[[bench]]
name    = "buffer"
command = "build/venv/bin/python benches/buffer.py"
cell    = ["kc_bias", "kc_ring", "kc_buffer"]

[[bench]]
name       = "logic"
command    = "build/venv/bin/python benches/logic.py"
no_corners = "the logic is simulated as RTL"
