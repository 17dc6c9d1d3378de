# ==============================================================================
# tests/cases/rules_badsource.toml : rule table with a rule from an unknown source
# ==============================================================================

[sources]
deck  = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", table = "drc_rules" }
pcell = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",   table = "techParams" }

[rules]
"M1.a" = { key = "M1_a", section = "5.16", text = "Metal1 width", source = "lvs" }
