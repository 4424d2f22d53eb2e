# ---------------------------------------------------------------------------
# kakdif_core_rows.toml   Stand-in core row
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "core_response_time"
figure = "core_step.response_ms"
min    = 0.2
max    = 5
unit   = "ms"
about  = "Response time at node A of the extracted core"
