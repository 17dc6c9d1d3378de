# ==============================================================================
# tests/cases/rules_bare.toml : rule table with M1.b given as a bare number
# ==============================================================================

[rules]
"M1.b"   = 0.18
