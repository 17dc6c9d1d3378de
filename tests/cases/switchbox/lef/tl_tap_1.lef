# ==============================================================================
# tests/cases/switchbox/lef/tl_tap_1.lef : macro of class CORE WELLTAP alone
# ==============================================================================

VERSION 5.7 ;
MACRO tl_tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 2.1 ;
  SITE TarnSite ;
END tl_tap_1
END LIBRARY
