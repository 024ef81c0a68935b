# LEF abstract of ACP2_1, written by kocgen from its layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ACP2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ACP2_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 1.84 2.505 2 ;
        RECT 2.69 1.84 2.85 2 ;
        RECT 2.745 1.84 2.905 2 ;
        RECT 3.02 1.84 3.18 2 ;
        RECT 2.345 1.84 2.85 2 ;
        RECT 2.69 1.84 2.905 2 ;
        RECT 2.745 1.84 3.18 2 ;
        RECT 2.345 1.79 2.505 2.05 ;
        RECT 2.345 1.815 3.18 2.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 1.36 2.505 1.52 ;
        RECT 2.69 1.36 2.85 1.52 ;
        RECT 2.745 1.36 2.905 1.52 ;
        RECT 3.02 1.36 3.18 1.52 ;
        RECT 2.345 1.36 2.85 1.52 ;
        RECT 2.69 1.36 2.905 1.52 ;
        RECT 2.745 1.36 3.18 1.52 ;
        RECT 2.695 1.36 2.955 1.52 ;
        RECT 2.345 1.335 3.18 1.545 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.915 0.34 1.075 ;
        RECT 0.18 1.36 0.34 1.52 ;
        RECT 0.525 1.36 0.685 1.52 ;
        RECT 0.81 1.36 0.97 1.52 ;
        RECT 1.38 1.36 1.54 1.52 ;
        RECT 0.18 1.84 0.34 2 ;
        RECT 0.18 2.34 0.34 2.5 ;
        RECT 0.18 1.36 0.685 1.52 ;
        RECT 0.525 1.36 0.97 1.52 ;
        RECT 0.81 1.36 1.54 1.52 ;
        RECT 0.18 0.915 0.34 1.52 ;
        RECT 0.18 1.36 0.34 2 ;
        RECT 0.18 1.84 0.34 2.5 ;
        RECT 0.13 0.915 0.39 1.075 ;
        RECT 0.18 2.29 0.34 2.55 ;
        RECT 1.33 1.36 1.59 1.52 ;
        RECT 0.18 1.335 0.97 1.545 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.81 2.655 0.97 3.78 ;
        RECT 2.69 3.02 2.85 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.81 0 0.97 1.125 ;
        RECT 3.02 0 3.18 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.005 0.915 2.165 1.075 ;
      RECT 2.005 1.36 2.165 1.52 ;
      RECT 0.525 1.84 0.685 2 ;
      RECT 0.81 1.84 0.97 2 ;
      RECT 1.38 1.84 1.54 2 ;
      RECT 2.005 1.84 2.165 2 ;
      RECT 0.525 2.34 0.685 2.5 ;
      RECT 1.38 2.34 1.54 2.5 ;
      RECT 2.005 2.34 2.165 2.5 ;
      RECT 2.345 2.34 2.505 2.5 ;
      RECT 2.69 2.34 2.85 2.5 ;
      RECT 1.38 2.705 1.54 2.865 ;
      RECT 2.345 2.705 2.505 2.865 ;
      RECT 2.005 3.07 2.165 3.23 ;
      RECT 2.345 3.07 2.505 3.23 ;
      RECT 0.525 1.84 0.97 2 ;
      RECT 0.81 1.84 1.54 2 ;
      RECT 1.38 1.84 2.165 2 ;
      RECT 2.005 2.34 2.505 2.5 ;
      RECT 2.345 2.34 2.85 2.5 ;
      RECT 2.005 3.07 2.505 3.23 ;
      RECT 2.005 0.915 2.165 1.52 ;
      RECT 2.005 1.36 2.165 2 ;
      RECT 0.525 1.84 0.685 2.5 ;
      RECT 1.38 1.84 1.54 2.5 ;
      RECT 2.005 1.84 2.165 2.5 ;
      RECT 1.38 2.34 1.54 2.865 ;
      RECT 2.345 2.34 2.505 2.865 ;
      RECT 2.345 2.705 2.505 3.23 ;
      RECT 1.955 0.915 2.215 1.075 ;
      RECT 1.955 3.07 2.215 3.23 ;
      RECT 0.525 1.79 0.685 2.05 ;
  END
END ACP2_1

END LIBRARY
