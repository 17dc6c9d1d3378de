# ==============================================================================
# tests/cases/rules_bool.toml : rule table with Cnt.a given as a boolean
# ==============================================================================

[rules]
"Cnt.a"  = { value = true,  section = "5.14", text = "Cont width" }
