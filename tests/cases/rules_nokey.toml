# ==============================================================================
# tests/cases/rules_nokey.toml : rule table with M1.a given no kit key
# ==============================================================================

[sources]
deck  = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", table = "drc_rules" }
pcell = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",   table = "techParams" }

[rules]
"M1.a" = { section = "5.16", text = "Metal1 width" }
