# ==============================================================================
# tests/cases/rules_nosection.toml : rule table with Gat.c lacking its section
# ==============================================================================
[rules]
"NW.a"   = { value = 0.62,  section = "5.1",  text = "NWell width" }
"NW.b"   = { value = 0.62,  section = "5.1",  text = "NWell space or notch, same net" }
"NW.c"   = { value = 0.31,  section = "5.1",  text = "NWell enclosure of P+Activ" }
"NW.d"   = { value = 0.31,  section = "5.1",  text = "NWell space to external N+Activ" }
"NW.e"   = { value = 0.24,  section = "5.1",  text = "NWell enclosure of NWell tie" }
"NW.f"   = { value = 0.24,  section = "5.1",  text = "NWell space to substrate tie" }
"Act.a"  = { value = 0.15,  section = "5.5",  text = "Activ width" }
"Act.b"  = { value = 0.21,  section = "5.5",  text = "Activ space or notch" }
"Act.c"  = { value = 0.23,  section = "5.5",  text = "Activ drain/source extension" }
"Act.d"  = { value = 0.122, section = "5.5",  text = "Activ area" }
"Gat.a"  = { value = 0.13,  section = "5.8",  text = "GatPoly width" }
"Gat.b"  = { value = 0.18,  section = "5.8",  text = "GatPoly space or notch" }
"Gat.c"  = { value = 0.18,  text = "GatPoly extension over Activ (end cap)" }
"Gat.d"  = { value = 0.07,  section = "5.8",  text = "GatPoly space to Activ" }
"Gat.e"  = { value = 0.09,  section = "5.8",  text = "GatPoly area" }
"pSD.a"  = { value = 0.31,  section = "5.10", text = "pSD width" }
"pSD.b"  = { value = 0.31,  section = "5.10", text = "pSD space or notch" }
"pSD.c"  = { value = 0.18,  section = "5.10", text = "pSD enclosure of P+Activ in NWell" }
"pSD.c1" = { value = 0.03,  section = "5.10", text = "pSD enclosure of P+Activ in PWell" }
"pSD.d"  = { value = 0.18,  section = "5.10", text = "pSD space to unrelated N+Activ in PWell" }
"pSD.d1" = { value = 0.03,  section = "5.10", text = "pSD space to N+Activ in NWell" }
"pSD.i"  = { value = 0.30,  section = "5.10", text = "pSD enclosure of PFET gate" }
"pSD.j"  = { value = 0.30,  section = "5.10", text = "pSD space to NFET gate" }
"pSD.k"  = { value = 0.25,  section = "5.10", text = "pSD area" }
"Cnt.a"  = { value = 0.16,  section = "5.14", text = "Cont width" }
"Cnt.b"  = { value = 0.18,  section = "5.14", text = "Cont space" }
"Cnt.c"  = { value = 0.07,  section = "5.14", text = "Activ enclosure of Cont" }
"Cnt.d"  = { value = 0.07,  section = "5.14", text = "GatPoly enclosure of Cont" }
"Cnt.e"  = { value = 0.14,  section = "5.14", text = "Cont on GatPoly space to Activ" }
"Cnt.f"  = { value = 0.11,  section = "5.14", text = "Cont on Activ space to GatPoly" }
"Cnt.g1" = { value = 0.09,  section = "5.14", text = "pSD space to Cont on nSD-Activ" }
"Cnt.g2" = { value = 0.09,  section = "5.14", text = "pSD overlap of Cont on pSD-Activ" }
"M1.a"   = { value = 0.16,  section = "5.16", text = "Metal1 width" }
"M1.b"   = { value = 0.18,  section = "5.16", text = "Metal1 space or notch" }
"M1.c"   = { value = 0.00,  section = "5.16", text = "Metal1 enclosure of Cont" }
"M1.c1"  = { value = 0.05,  section = "5.16", text = "Metal1 endcap enclosure of Cont" }
"M1.d"   = { value = 0.09,  section = "5.16", text = "Metal1 area" }
"M1.e"   = { value = 0.22,  section = "5.16", text = "Metal1 space, one line wider than 0.3 um" }
"M1.e.width" = { value = 0.30, section = "5.16", text = "Metal1 width above which M1.e applies" }
"Mn.a"   = { value = 0.20,  section = "5.17", text = "Metal(n) width" }
"Mn.b"   = { value = 0.21,  section = "5.17", text = "Metal(n) space or notch" }
"Mn.c"   = { value = 0.005, section = "5.17", text = "Metal(n) enclosure of Via(n-1)" }
"Mn.c1"  = { value = 0.05,  section = "5.17", text = "Metal(n) endcap enclosure of Via(n-1)" }
"Mn.d"   = { value = 0.144, section = "5.17", text = "Metal(n) area" }
"V1.a"   = { value = 0.19,  section = "5.19", text = "Via1 width" }
"V1.b"   = { value = 0.22,  section = "5.19", text = "Via1 space" }
"V1.c"   = { value = 0.01,  section = "5.19", text = "Metal1 enclosure of Via1" }
"V1.c1"  = { value = 0.05,  section = "5.19", text = "Metal1 endcap enclosure of Via1" }
"Vn.a"   = { value = 0.19,  section = "5.20", text = "Via(n) width" }
"Vn.b"   = { value = 0.22,  section = "5.20", text = "Via(n) space" }
"Vn.c"   = { value = 0.005, section = "5.20", text = "Metal(n) enclosure of Via(n)" }
"Vn.c1"  = { value = 0.05,  section = "5.20", text = "Metal(n) endcap enclosure of Via(n)" }
"LU.a"   = { value = 20.0,  section = "7.2.2", text = "P+Activ in NWell to NWell tie" }
"LU.b"   = { value = 20.0,  section = "7.2.2", text = "N+Activ in PWell to substrate tie" }

[digibnd]
"Cnt.c"  = { value = 0.05,  section = "8.1.2", text = "Activ enclosure of Cont inside DigiBnd" }
