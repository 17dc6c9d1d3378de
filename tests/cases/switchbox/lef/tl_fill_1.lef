# ==============================================================================
# tests/cases/switchbox/lef/tl_fill_1.lef : macro of class CORE SPACER alone
# ==============================================================================

VERSION 5.7 ;
MACRO tl_fill_1
  CLASS CORE SPACER ;
  SIZE 0.96 BY 2.1 ;
  SITE TarnSite ;
END tl_fill_1
END LIBRARY
