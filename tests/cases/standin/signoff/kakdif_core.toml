# ---------------------------------------------------------------------------
# kakdif_core.toml   Stand-in core configuration for the datasheet tests
# ---------------------------------------------------------------------------

include = "signoff/kakdif_core_rows.toml"
