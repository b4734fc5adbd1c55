# A small abstract that follows the row and pin conventions
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML_CASE
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_CASE 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.43 0.58 3.35 ;
      LAYER Metal3 ;
        RECT 0.335 2 2.2 2.2 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 0.43 1.06 3.35 ;
    END
  END VBP
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 0.8 1.54 2.9 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.82 0.8 2.02 2.9 ;
    END
  END A_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 1 1.2 2 ;
    LAYER Metal2 ;
      RECT 2.3 0.8 2.5 2.9 ;
    LAYER Metal3 ;
      RECT 2.3 2.42 2.6 2.62 ;
  END
END CML_CASE

END LIBRARY
