# ==============================================================================
# tests/cases/switchbox/text_tracks.toml : tile description, track count written as a word
# ==============================================================================

name = "switchbox"

[tracks]
N = 4
E = "four"
S = 4
W = 4
