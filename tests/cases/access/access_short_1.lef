# ==============================================================================
# access_short_1.lef : pin crossing one Metal3 track
# ==============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO access_short_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN access_short_1 0 0 ;
  SIZE 0.96 BY 2.1 ;
  SYMMETRY X Y ;
  SITE TarnSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.69 0.34 0.99 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0.69 0.82 1.41 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.95 0.96 2.25 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.96 0.15 ;
    END
  END VSS
END access_short_1

END LIBRARY
