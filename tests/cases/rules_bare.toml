# ==============================================================================
# tests/cases/rules_bare.toml : rule table with M1.b given as a bare number
# ==============================================================================

[sources]
deck  = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", table = "drc_rules" }
pcell = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",   table = "techParams" }

[rules]
"M1.b" = 0.18
