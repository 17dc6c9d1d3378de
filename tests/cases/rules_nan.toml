# ==============================================================================
# tests/cases/rules_nan.toml : rule table with Cnt.b given as nan
# ==============================================================================

[rules]
"Cnt.b"  = { value = nan,   section = "5.14", text = "Cont space" }
