# ==============================================================================
# tests/cases/switchbox/bad_name.toml : tile description, module name with a space
# ==============================================================================

name = "switch box"

[tracks]
N = 4
E = 4
S = 4
W = 4
