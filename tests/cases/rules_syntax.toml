# ==============================================================================
# tests/cases/rules_syntax.toml : rule table that is not valid TOML
# ==============================================================================

[rules]
"M1.a"   = { value = 0.16,  section = "5.16", text = "Metal1 width"
