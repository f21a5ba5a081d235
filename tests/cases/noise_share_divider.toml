# ============================================================================
# noise_share_divider.toml  --  known-answer cell of the noise shares
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 85

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40

[[cell]]
name      = "divider"
schematic = "tests/cases/noise_share_divider.spice"
ports     = "in out vss"
