# ==============================================================================
# tests/cases/rules_nosources.toml : rule table that names no kit file
# ==============================================================================

[rules]
"M1.a" = { key = "M1_a", section = "5.16", text = "Metal1 width" }
