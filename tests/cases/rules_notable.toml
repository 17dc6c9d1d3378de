# ==============================================================================
# tests/cases/rules_notable.toml : rule file without a [rules] table
# ==============================================================================

[metal]
"M1.a"   = { value = 0.16,  section = "5.16", text = "Metal1 width" }
