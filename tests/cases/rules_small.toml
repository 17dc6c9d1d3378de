# ==============================================================================
# tests/cases/rules_small.toml : four rules from two kit files and one DigiBnd value
# ==============================================================================

[sources]
deck  = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", table = "drc_rules" }
pcell = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",   table = "techParams" }

[rules]
"M1.a"  = { key = "M1_a",  section = "5.16", text = "Metal1 width" }
"M1.b"  = { key = "M1_b",  section = "5.16", text = "Metal1 space or notch" }
"Cnt.c" = { key = "Cnt_c", section = "5.14", text = "Activ enclosure of Cont" }
"Mn.c1" = { key = "Mn_c1", section = "5.17", text = "Metal(n) endcap enclosure of Via(n-1)", source = "pcell" }

[digibnd]
"Cnt.c" = { key = "Cnt_c_digibnd", section = "8.1.2", text = "Activ enclosure of Cont inside DigiBnd" }
