# ==============================================================================
# tests/cases/rules_novalue.toml : rule table with M1.a given no value
# ==============================================================================

[rules]
"M1.a"   = { section = "5.16", text = "Metal1 width" }
