# ==============================================================================
# tests/cases/switchbox/negative_tracks.toml : tile description, negative track count
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = 4
S = -2
W = 4
