# ==============================================================================
# tests/cases/switchbox/unknown_side.toml : tile description, a fifth side
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = 4
S = 4
W = 4
U = 4
