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
        RECT 2.235 1.815 3.085 2.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.375 1.335 3.085 1.545 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 2.025 ;
        RECT 0.18 1.815 0.34 3.24 ;
        RECT 0.18 1.815 1.505 2.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.825 2.3 0.985 3.78 ;
        RECT 2.935 2.3 3.095 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.825 0 0.985 1.1 ;
        RECT 2.935 0 3.095 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.895 0.5 2.055 1.545 ;
      RECT 1.895 1.335 2.055 3.24 ;
      RECT 0.52 1.335 2.055 1.545 ;
  END
END C2_1

END LIBRARY
