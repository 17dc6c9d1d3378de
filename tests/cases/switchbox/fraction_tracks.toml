# ==============================================================================
# tests/cases/switchbox/fraction_tracks.toml : tile description, fractional track count
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = 4
S = 4
W = 2.5
