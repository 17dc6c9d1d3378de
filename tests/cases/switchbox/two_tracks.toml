# ==============================================================================
# tests/cases/switchbox/two_tracks.toml : tile description, two tracks a side
# ==============================================================================

name = "switchbox"

[tracks]
N = 2
E = 2
S = 2
W = 2
