# ==============================================================================
# access_column_1.lef : pin between two Metal2 tracks
# ==============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO access_column_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN access_column_1 0 0 ;
  SIZE 1.44 BY 2.1 ;
  SYMMETRY X Y ;
  SITE TarnSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.69 0.58 1.41 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 1.95 1.44 2.25 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
    END
  END VSS
END access_column_1

END LIBRARY
