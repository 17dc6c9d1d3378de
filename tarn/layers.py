# ==============================================================================
# tarn/layers.py : SG13G2 layer numbers used by the library
# ==============================================================================
#
# Names follow the kit's layer table (libs.tech/klayout/tech/sg13g2.lyp).

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TXT = (8, 25)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TXT = (10, 25)
PSD        = (14, 0)
DIGIBND    = (16, 0)
VIA1       = (19, 0)
NWELL      = (31, 0)
BOUNDARY   = (189, 4)

DBU = 0.001
