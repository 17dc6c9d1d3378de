# ==============================================================================
# tests/cases/switchbox/unequal_tracks.toml : tile description, one side with fewer tracks
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = 3
S = 4
W = 4
