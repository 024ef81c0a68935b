# LEF abstract of C2R_1, written by kocgen from its layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO C2R_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN C2R_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.265 1.36 2.425 1.52 ;
        RECT 2.605 1.36 2.765 1.52 ;
        RECT 2.89 1.36 3.05 1.52 ;
        RECT 2.265 1.36 2.765 1.52 ;
        RECT 2.605 1.36 3.05 1.52 ;
        RECT 2.64 1.36 2.9 1.52 ;
        RECT 2.265 1.335 3.05 1.545 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 0.915 2.085 1.075 ;
        RECT 2.265 0.915 2.425 1.075 ;
        RECT 2.605 0.915 2.765 1.075 ;
        RECT 1.925 1.36 2.085 1.52 ;
        RECT 1.925 1.84 2.085 2 ;
        RECT 2.265 1.84 2.425 2 ;
        RECT 1.925 0.915 2.425 1.075 ;
        RECT 2.265 0.915 2.765 1.075 ;
        RECT 1.925 1.84 2.425 2 ;
        RECT 1.925 0.915 2.085 1.52 ;
        RECT 1.925 1.36 2.085 2 ;
        RECT 2.13 1.84 2.39 2 ;
        RECT 1.925 0.89 2.765 1.1 ;
    END
  END B
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.84 0.685 2 ;
        RECT 0.525 2.34 0.685 2.5 ;
        RECT 0.8 2.34 0.96 2.5 ;
        RECT 1.075 2.34 1.235 2.5 ;
        RECT 0.525 2.705 0.685 2.865 ;
        RECT 0.525 2.34 0.96 2.5 ;
        RECT 0.8 2.34 1.235 2.5 ;
        RECT 0.525 1.84 0.685 2.5 ;
        RECT 0.525 2.34 0.685 2.865 ;
        RECT 0.56 1.84 0.82 2 ;
        RECT 0.525 2.315 1.235 2.525 ;
    END
  END R
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 0.915 4.62 1.075 ;
        RECT 4.46 1.36 4.62 1.52 ;
        RECT 2.89 1.84 3.05 2 ;
        RECT 3.36 1.84 3.52 2 ;
        RECT 4.46 1.84 4.62 2 ;
        RECT 2.89 2.34 3.05 2.5 ;
        RECT 3.36 2.34 3.52 2.5 ;
        RECT 3.83 2.34 3.99 2.5 ;
        RECT 4.115 2.34 4.275 2.5 ;
        RECT 4.46 2.34 4.62 2.5 ;
        RECT 4.46 2.705 4.62 2.865 ;
        RECT 2.89 2.34 3.52 2.5 ;
        RECT 3.36 2.34 3.99 2.5 ;
        RECT 3.83 2.34 4.275 2.5 ;
        RECT 4.115 2.34 4.62 2.5 ;
        RECT 4.46 0.915 4.62 1.52 ;
        RECT 4.46 1.36 4.62 2 ;
        RECT 2.89 1.84 3.05 2.5 ;
        RECT 3.36 1.84 3.52 2.5 ;
        RECT 4.46 1.84 4.62 2.5 ;
        RECT 4.46 2.34 4.62 2.865 ;
        RECT 4.41 0.915 4.67 1.075 ;
        RECT 4.41 2.705 4.67 2.865 ;
        RECT 3.31 1.84 3.57 2 ;
        RECT 3.36 2.315 4.275 2.525 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.8 3.02 0.96 3.78 ;
        RECT 1.925 3.02 2.085 3.78 ;
        RECT 3.83 3.02 3.99 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.8 0 0.96 0.76 ;
        RECT 3.83 0 3.99 1.125 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.415 0.55 1.575 0.71 ;
      RECT 1.925 0.55 2.085 0.71 ;
      RECT 2.265 0.55 2.425 0.71 ;
      RECT 2.605 0.55 2.765 0.71 ;
      RECT 2.89 0.55 3.05 0.71 ;
      RECT 3.36 0.55 3.52 0.71 ;
      RECT 0.18 0.915 0.34 1.075 ;
      RECT 0.525 0.915 0.685 1.075 ;
      RECT 1.075 0.915 1.235 1.075 ;
      RECT 1.415 0.915 1.575 1.075 ;
      RECT 3.36 0.915 3.52 1.075 ;
      RECT 0.18 1.36 0.34 1.52 ;
      RECT 0.525 1.36 0.685 1.52 ;
      RECT 0.8 1.36 0.96 1.52 ;
      RECT 1.075 1.36 1.235 1.52 ;
      RECT 1.415 1.36 1.575 1.52 ;
      RECT 3.36 1.36 3.52 1.52 ;
      RECT 3.83 1.36 3.99 1.52 ;
      RECT 4.115 1.36 4.275 1.52 ;
      RECT 0.18 1.84 0.34 2 ;
      RECT 1.415 1.84 1.575 2 ;
      RECT 0.18 2.34 0.34 2.5 ;
      RECT 1.415 2.34 1.575 2.5 ;
      RECT 1.925 2.34 2.085 2.5 ;
      RECT 2.265 2.34 2.425 2.5 ;
      RECT 1.415 2.705 1.575 2.865 ;
      RECT 2.265 2.705 2.425 2.865 ;
      RECT 2.605 2.705 2.765 2.865 ;
      RECT 2.89 2.705 3.05 2.865 ;
      RECT 3.36 2.705 3.52 2.865 ;
      RECT 2.605 3.07 2.765 3.23 ;
      RECT 2.89 3.07 3.05 3.23 ;
      RECT 3.36 3.07 3.52 3.23 ;
      RECT 1.415 0.55 2.085 0.71 ;
      RECT 1.925 0.55 2.425 0.71 ;
      RECT 2.265 0.55 2.765 0.71 ;
      RECT 2.605 0.55 3.05 0.71 ;
      RECT 2.89 0.55 3.52 0.71 ;
      RECT 0.18 0.915 0.685 1.075 ;
      RECT 0.18 1.36 0.685 1.52 ;
      RECT 0.525 1.36 0.96 1.52 ;
      RECT 0.8 1.36 1.235 1.52 ;
      RECT 3.36 1.36 3.99 1.52 ;
      RECT 3.83 1.36 4.275 1.52 ;
      RECT 1.415 2.34 2.085 2.5 ;
      RECT 1.925 2.34 2.425 2.5 ;
      RECT 2.265 2.705 2.765 2.865 ;
      RECT 2.605 2.705 3.05 2.865 ;
      RECT 2.89 2.705 3.52 2.865 ;
      RECT 2.605 3.07 3.05 3.23 ;
      RECT 1.415 0.55 1.575 1.075 ;
      RECT 3.36 0.55 3.52 1.075 ;
      RECT 0.525 0.915 0.685 1.52 ;
      RECT 1.075 0.915 1.235 1.52 ;
      RECT 1.415 0.915 1.575 1.52 ;
      RECT 3.36 0.915 3.52 1.52 ;
      RECT 0.18 1.36 0.34 2 ;
      RECT 1.415 1.36 1.575 2 ;
      RECT 0.18 1.84 0.34 2.5 ;
      RECT 1.415 1.84 1.575 2.5 ;
      RECT 1.415 2.34 1.575 2.865 ;
      RECT 2.265 2.34 2.425 2.865 ;
      RECT 2.605 2.705 2.765 3.23 ;
      RECT 3.36 2.705 3.52 3.23 ;
      RECT 0.13 0.915 0.39 1.075 ;
      RECT 2.84 0.55 3.1 0.71 ;
      RECT 0.18 2.29 0.34 2.55 ;
      RECT 1.365 2.705 1.625 2.865 ;
      RECT 2.84 2.705 3.1 2.865 ;
      RECT 1.075 1.31 1.235 1.57 ;
      RECT 3.98 1.36 4.24 1.52 ;
  END
END C2R_1

END LIBRARY
