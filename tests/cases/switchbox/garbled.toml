# ==============================================================================
# tests/cases/switchbox/garbled.toml : tile description, unclosed table header
# ==============================================================================

name = "switchbox"
[tracks
N = 4
