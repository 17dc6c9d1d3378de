# ==============================================================================
# tests/cases/switchbox/missing_side.toml : tile description, side W missing
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = 4
S = 4
