# ==============================================================================
# tests/cases/rules_notable.toml : rule file without a [rules] table
# ==============================================================================

[sources]
deck  = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", table = "drc_rules" }
pcell = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",   table = "techParams" }

[digibnd]
"Cnt.c" = { key = "Cnt_c_digibnd", section = "8.1.2", text = "Activ enclosure of Cont inside DigiBnd" }
