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
        RECT 1.995 0.55 2.155 0.71 ;
        RECT 1.175 0.915 1.335 1.075 ;
        RECT 1.515 0.915 1.675 1.075 ;
        RECT 1.995 0.915 2.155 1.075 ;
        RECT 1.515 1.36 1.675 1.52 ;
        RECT 1.175 0.915 1.675 1.075 ;
        RECT 1.515 0.915 2.155 1.075 ;
        RECT 1.995 0.55 2.155 1.075 ;
        RECT 1.515 0.915 1.675 1.52 ;
        RECT 1.55 1.36 1.81 1.52 ;
        RECT 1.175 0.89 2.155 1.1 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.36 2.155 1.52 ;
        RECT 2.335 1.36 2.495 1.52 ;
        RECT 2.675 1.36 2.835 1.52 ;
        RECT 1.995 1.36 2.495 1.52 ;
        RECT 2.335 1.36 2.835 1.52 ;
        RECT 2.03 1.36 2.29 1.52 ;
        RECT 1.995 1.335 2.835 1.545 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.02 0.915 3.18 1.075 ;
        RECT 3.02 1.36 3.18 1.52 ;
        RECT 0.65 1.84 0.81 2 ;
        RECT 3.02 1.84 3.18 2 ;
        RECT 0.65 2.34 0.81 2.5 ;
        RECT 1.995 2.34 2.155 2.5 ;
        RECT 2.335 2.34 2.495 2.5 ;
        RECT 2.675 2.34 2.835 2.5 ;
        RECT 3.02 2.34 3.18 2.5 ;
        RECT 0.65 2.705 0.81 2.865 ;
        RECT 1.995 2.705 2.155 2.865 ;
        RECT 2.675 2.705 2.835 2.865 ;
        RECT 3.02 2.705 3.18 2.865 ;
        RECT 0.65 3.07 0.81 3.23 ;
        RECT 1.175 3.07 1.335 3.23 ;
        RECT 1.515 3.07 1.675 3.23 ;
        RECT 1.995 3.07 2.155 3.23 ;
        RECT 1.995 2.34 2.495 2.5 ;
        RECT 2.335 2.34 2.835 2.5 ;
        RECT 2.675 2.34 3.18 2.5 ;
        RECT 0.65 3.07 1.335 3.23 ;
        RECT 1.175 3.07 1.675 3.23 ;
        RECT 1.515 3.07 2.155 3.23 ;
        RECT 3.02 0.915 3.18 1.52 ;
        RECT 3.02 1.36 3.18 2 ;
        RECT 0.65 1.84 0.81 2.5 ;
        RECT 3.02 1.84 3.18 2.5 ;
        RECT 0.65 2.34 0.81 2.865 ;
        RECT 1.995 2.34 2.155 2.865 ;
        RECT 2.675 2.34 2.835 2.865 ;
        RECT 3.02 2.34 3.18 2.865 ;
        RECT 0.65 2.705 0.81 3.23 ;
        RECT 1.995 2.705 2.155 3.23 ;
        RECT 2.97 0.915 3.23 1.075 ;
        RECT 2.97 2.705 3.23 2.865 ;
        RECT 0.6 1.84 0.86 2 ;
        RECT 1.995 2.315 3.18 2.525 ;
        RECT 2.835 2.705 2.97 2.865 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.18 3.02 0.34 3.78 ;
        RECT 2.335 3.02 2.495 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.18 0 0.34 0.76 ;
        RECT 2.335 0 2.495 1.125 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.65 0.55 0.81 0.71 ;
      RECT 1.175 0.55 1.335 0.71 ;
      RECT 1.515 0.55 1.675 0.71 ;
      RECT 0.65 0.915 0.81 1.075 ;
      RECT 0.18 1.36 0.34 1.52 ;
      RECT 0.65 1.36 0.81 1.52 ;
      RECT 1.175 1.36 1.335 1.52 ;
      RECT 0.18 1.84 0.34 2 ;
      RECT 1.175 1.84 1.335 2 ;
      RECT 1.515 1.84 1.675 2 ;
      RECT 1.995 1.84 2.155 2 ;
      RECT 2.335 1.84 2.495 2 ;
      RECT 2.675 1.84 2.835 2 ;
      RECT 0.18 2.34 0.34 2.5 ;
      RECT 1.175 2.34 1.335 2.5 ;
      RECT 1.515 2.34 1.675 2.5 ;
      RECT 1.175 2.705 1.335 2.865 ;
      RECT 1.515 2.705 1.675 2.865 ;
      RECT 0.65 0.55 1.335 0.71 ;
      RECT 1.175 0.55 1.675 0.71 ;
      RECT 0.18 1.36 0.81 1.52 ;
      RECT 0.65 1.36 1.335 1.52 ;
      RECT 1.175 1.84 1.675 2 ;
      RECT 1.515 1.84 2.155 2 ;
      RECT 1.995 1.84 2.495 2 ;
      RECT 2.335 1.84 2.835 2 ;
      RECT 1.175 2.705 1.675 2.865 ;
      RECT 0.65 0.55 0.81 1.075 ;
      RECT 0.65 0.915 0.81 1.52 ;
      RECT 0.18 1.36 0.34 2 ;
      RECT 1.175 1.36 1.335 2 ;
      RECT 0.18 1.84 0.34 2.5 ;
      RECT 1.175 1.84 1.335 2.5 ;
      RECT 1.515 1.84 1.675 2.5 ;
      RECT 1.515 2.34 1.675 2.865 ;
      RECT 1.125 0.55 1.385 0.71 ;
      RECT 1.125 2.705 1.385 2.865 ;
      RECT 2.675 1.79 2.835 2.05 ;
  END
END C2_1

END LIBRARY
