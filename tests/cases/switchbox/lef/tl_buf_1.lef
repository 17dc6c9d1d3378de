# ==============================================================================
# tests/cases/switchbox/lef/tl_buf_1.lef : macro of class CORE alone
# ==============================================================================

VERSION 5.7 ;
MACRO tl_buf_1
  CLASS CORE ;
  SIZE 0.96 BY 2.1 ;
  SITE TarnSite ;
END tl_buf_1
END LIBRARY
