# ==============================================================================
# tests/cases/switchbox/zero_tracks.toml : tile description, side E with no track
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = 0
S = 4
W = 4
