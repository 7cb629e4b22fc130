# Test case: a configuration that includes its limits
include = "datasheet_limits.toml"

[library]
cells = ["fq_drawn", "fq_plain"]

[[bench]]
name = "ps_ac"
deck = "ps_ac.sp"

[[bench]]
name = "model"
command = "python3 -m model"

[[bench]]
name = "ctrl_sim"
command = "make ctrl-sim"
no_corners = "a logic simulation"

[[spec]]
name   = "iref_check"
figure = "ps_dc.states_checked"
min    = 64
unit   = "states"
at     = {iref_scale = [0.9, 1.1]}
about  = "States held with IREF 10 % low and high"

[[spec]]
name    = "logic_bench"
figure  = "ctrl_sim.failures"
max     = 0
unit    = "checks"
corners = ["tt"]
about   = "Logic bench failures"
