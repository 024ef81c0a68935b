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
        RECT 2.365 0.915 2.525 1.075 ;
        RECT 2.365 1.36 2.525 1.52 ;
        RECT 2.765 1.36 2.925 1.52 ;
        RECT 3.02 1.36 3.18 1.52 ;
        RECT 2.365 1.36 2.925 1.52 ;
        RECT 2.765 1.36 3.18 1.52 ;
        RECT 2.365 0.915 2.525 1.52 ;
        RECT 2.365 1.31 2.525 1.57 ;
        RECT 2.365 1.335 3.18 1.545 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 1.84 2.925 2 ;
        RECT 3.02 1.84 3.18 2 ;
        RECT 2.765 2.34 2.925 2.5 ;
        RECT 3.02 2.34 3.18 2.5 ;
        RECT 2.365 2.705 2.525 2.865 ;
        RECT 2.765 2.705 2.925 2.865 ;
        RECT 1.4 3.07 1.56 3.23 ;
        RECT 2.025 3.07 2.185 3.23 ;
        RECT 2.365 3.07 2.525 3.23 ;
        RECT 2.765 1.84 3.18 2 ;
        RECT 2.365 2.705 2.925 2.865 ;
        RECT 1.4 3.07 2.185 3.23 ;
        RECT 2.025 3.07 2.525 3.23 ;
        RECT 2.765 1.84 2.925 2.5 ;
        RECT 3.02 1.84 3.18 2.5 ;
        RECT 2.765 2.34 2.925 2.865 ;
        RECT 2.365 2.705 2.525 3.23 ;
        RECT 2.715 1.84 2.975 2 ;
        RECT 1.4 3.045 2.185 3.255 ;
        RECT 2.925 2.34 3.02 2.5 ;
        RECT 2.925 1.84 3.02 2.5 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.915 0.34 1.075 ;
        RECT 0.525 0.915 0.685 1.075 ;
        RECT 0.18 1.36 0.34 1.52 ;
        RECT 0.18 1.84 0.34 2 ;
        RECT 1.4 1.84 1.56 2 ;
        RECT 0.18 2.34 0.34 2.5 ;
        RECT 0.525 2.34 0.685 2.5 ;
        RECT 0.82 2.34 0.98 2.5 ;
        RECT 1.4 2.34 1.56 2.5 ;
        RECT 0.18 2.705 0.34 2.865 ;
        RECT 0.525 2.705 0.685 2.865 ;
        RECT 0.18 0.915 0.685 1.075 ;
        RECT 0.18 2.34 0.685 2.5 ;
        RECT 0.525 2.34 0.98 2.5 ;
        RECT 0.82 2.34 1.56 2.5 ;
        RECT 0.18 2.705 0.685 2.865 ;
        RECT 0.18 0.915 0.34 1.52 ;
        RECT 0.18 1.36 0.34 2 ;
        RECT 0.18 1.84 0.34 2.5 ;
        RECT 1.4 1.84 1.56 2.5 ;
        RECT 0.18 2.34 0.34 2.865 ;
        RECT 0.13 0.915 0.39 1.075 ;
        RECT 0.13 2.705 0.39 2.865 ;
        RECT 1.35 1.84 1.61 2 ;
        RECT 0.18 2.315 0.98 2.525 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.82 3.02 0.98 3.78 ;
        RECT 3.02 3.02 3.18 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.82 0 0.98 0.76 ;
        RECT 3.02 0 3.18 1.125 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.4 0.55 1.56 0.71 ;
      RECT 2.025 0.55 2.185 0.71 ;
      RECT 1.4 0.915 1.56 1.075 ;
      RECT 0.525 1.36 0.685 1.52 ;
      RECT 0.82 1.36 0.98 1.52 ;
      RECT 1.4 1.36 1.56 1.52 ;
      RECT 2.025 1.36 2.185 1.52 ;
      RECT 2.025 1.84 2.185 2 ;
      RECT 2.365 1.84 2.525 2 ;
      RECT 2.025 2.34 2.185 2.5 ;
      RECT 2.365 2.34 2.525 2.5 ;
      RECT 1.4 0.55 2.185 0.71 ;
      RECT 0.525 1.36 0.98 1.52 ;
      RECT 0.82 1.36 1.56 1.52 ;
      RECT 1.4 1.36 2.185 1.52 ;
      RECT 2.025 1.84 2.525 2 ;
      RECT 2.025 2.34 2.525 2.5 ;
      RECT 1.4 0.55 1.56 1.075 ;
      RECT 1.4 0.915 1.56 1.52 ;
      RECT 2.025 1.36 2.185 2 ;
      RECT 2.365 1.84 2.525 2.5 ;
      RECT 1.975 0.55 2.235 0.71 ;
      RECT 1.975 2.34 2.235 2.5 ;
      RECT 0.56 1.36 0.82 1.52 ;
  END
END C2_1

END LIBRARY
