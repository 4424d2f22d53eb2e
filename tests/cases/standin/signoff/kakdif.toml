# ---------------------------------------------------------------------------
# kakdif.toml   Stand-in channel configuration for the datasheet tests
# ---------------------------------------------------------------------------

include = "signoff/kakdif_rows.toml"

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "python3 kakdif/measure.py step --steps 5e-3,30e-3 --end 55e-3"

[[bench]]
name = "tester"
deck = "benches/tester.sp"
post = "python3 kakdif/measure.py tester --en 0.1 --read-a 0.15 --sel 0.16 --step-on 0.2 --step-off 0.24 --end 0.27"

[[spec]]
name   = "dark_release"
figure = "dark.release_ms"
max    = 200
unit   = "ms"
about  = "EVT released after the dark edge"
