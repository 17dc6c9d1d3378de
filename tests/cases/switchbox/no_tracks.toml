# ==============================================================================
# tests/cases/switchbox/no_tracks.toml : tile description, no tracks table
# ==============================================================================

name = "switchbox"
