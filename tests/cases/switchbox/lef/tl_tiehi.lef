# ==============================================================================
# tests/cases/switchbox/lef/tl_tiehi.lef : macro without a class
# ==============================================================================

VERSION 5.7 ;
MACRO tl_tiehi
  SIZE 0.96 BY 2.1 ;
END tl_tiehi
END LIBRARY
