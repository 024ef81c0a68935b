# LEF abstract of C2_1, written by kocgen from its layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO C2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN C2_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.84 2.455 2 ;
        RECT 2.245 1.84 2.505 2 ;
        RECT 2.375 1.815 3.085 2.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.69 1.36 2.85 1.52 ;
        RECT 2.64 1.36 2.9 1.52 ;
        RECT 2.375 1.335 3.085 1.545 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 1.1 ;
        RECT 0.18 2.3 0.34 3.24 ;
        RECT 0.18 0.88 0.34 1.04 ;
        RECT 0.18 1.36 0.34 1.52 ;
        RECT 0.575 1.36 0.735 1.52 ;
        RECT 0.83 1.36 0.99 1.52 ;
        RECT 1.3 1.36 1.46 1.52 ;
        RECT 0.18 1.84 0.34 2 ;
        RECT 0.18 2.32 0.34 2.48 ;
        RECT 0.18 1.36 0.735 1.52 ;
        RECT 0.575 1.36 0.99 1.52 ;
        RECT 0.83 1.36 1.46 1.52 ;
        RECT 0.18 0.88 0.34 1.52 ;
        RECT 0.18 1.36 0.34 2 ;
        RECT 0.18 1.84 0.34 2.48 ;
        RECT 1.25 1.36 1.51 1.52 ;
        RECT 0.695 1.335 1.405 1.545 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.83 2.3 0.99 3.78 ;
        RECT 3.015 2.3 3.175 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.83 0 0.99 1.1 ;
        RECT 3.015 0 3.175 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.905 0.5 2.065 1.1 ;
      RECT 1.905 2.3 2.065 3.24 ;
      RECT 1.905 0.88 2.065 1.04 ;
      RECT 1.905 1.36 2.065 1.52 ;
      RECT 0.575 1.84 0.735 2 ;
      RECT 0.83 1.84 0.99 2 ;
      RECT 1.3 1.84 1.46 2 ;
      RECT 1.905 1.84 2.065 2 ;
      RECT 1.3 2.32 1.46 2.48 ;
      RECT 1.905 2.32 2.065 2.48 ;
      RECT 1.905 2.8 2.065 2.96 ;
      RECT 0.575 1.84 0.99 2 ;
      RECT 0.83 1.84 1.46 2 ;
      RECT 1.3 1.84 2.065 2 ;
      RECT 1.3 2.32 2.065 2.48 ;
      RECT 1.905 0.88 2.065 1.52 ;
      RECT 1.905 1.36 2.065 2 ;
      RECT 1.3 1.84 1.46 2.48 ;
      RECT 1.905 1.84 2.065 2.48 ;
      RECT 1.905 2.32 2.065 2.96 ;
      RECT 0.525 1.84 0.785 2 ;
  END
END C2_1

END LIBRARY
