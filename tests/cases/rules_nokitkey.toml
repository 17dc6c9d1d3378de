# ==============================================================================
# tests/cases/rules_nokitkey.toml : rule table with a key that no kit file holds
# ==============================================================================

[sources]
deck  = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", table = "drc_rules" }
pcell = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",   table = "techParams" }

[rules]
"M1.z" = { key = "M1_z", section = "5.16", text = "Metal1 rule that does not exist" }
