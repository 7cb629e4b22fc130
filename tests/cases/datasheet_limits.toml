# Test case: corners and rows of a small configuration
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27
params  = {vddl = 1.2}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 2.375
temp    = 85
params  = {vddl = 1.08}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 2.625
temp    = -40
params  = {vddl = 1.32}

[[spec]]
name   = "gain"
figure = "ps_ac.mean_gain_db"
min    = -3
unit   = "dB"
about  = "Mean gain"

[[spec]]
name    = "gain_mismatch"
figure  = "ps_ac.mean_gain_db"
min     = -3
unit    = "dB"
samples = 3
about   = "Mean gain with mismatch"

[[spec]]
name   = "model_agreement"
figure = "model.rms_phase_diff_deg"
max    = 0.5
unit   = "deg"
about  = "Model against transistors"

[[spec]]
name   = "monitor_error"
figure = "ps_monitor.monitor_error_pct"
max    = 3
unit   = "%"
about  = "Monitor error"

[[spec]]
name    = "future_row"
figure  = "ps_new.figure_db"
max     = 1
stretch = true
unit    = "dB"
about   = "A row that the run has not measured"
