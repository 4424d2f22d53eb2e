# ---------------------------------------------------------------------------
# kakdif_rows.toml   Stand-in channel rows and corners
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 0
res     = "wcs"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = 70
res     = "bcs"

[[spec]]
name   = "step_event"
figure = "step.evt_delay_ms"
max    = 5
unit   = "ms"
about  = "EVT asserted after a step"

[[spec]]
name    = "step_event_mc"
figure  = "step.evt_delay_ms"
max     = 5
unit    = "ms"
about   = "EVT asserted after each step, every mismatch sample"
samples = 3

[[spec]]
name   = "response_time"
figure = "step.response_ms"
min    = 0.2
max    = 5
unit   = "ms"
about  = "Response time at node A"

[[spec]]
name   = "model_agreement"
figure = "model.response_error_pct"
max    = 20
unit   = "%"
about  = "Model response time against the transistors"
