# ==============================================================================
# tl_fill_1_stand_in.lef : one-site filler for the platform tests
# ==============================================================================
#
# Stands in for lef/tl_fill_1.lef, with the size and rails of a one-site
# FillCell, so that the platform tests do not depend on the filler's views.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tl_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tl_fill_1 0 0 ;
  SIZE 0.48 BY 2.1 ;
  SYMMETRY X Y ;
  SITE TarnSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.95 0.48 2.25 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.48 0.15 ;
    END
  END VSS
END tl_fill_1

END LIBRARY
