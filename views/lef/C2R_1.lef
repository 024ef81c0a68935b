# LEF abstract of C2R_1, written by kocgen from its layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO C2R_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN C2R_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.435 1.84 2.595 2 ;
        RECT 2.775 1.84 2.935 2 ;
        RECT 2.775 2.34 2.935 2.5 ;
        RECT 3.06 2.34 3.22 2.5 ;
        RECT 3.63 2.34 3.79 2.5 ;
        RECT 3.63 2.705 3.79 2.865 ;
        RECT 3.06 3.07 3.22 3.23 ;
        RECT 3.63 3.07 3.79 3.23 ;
        RECT 2.435 1.84 2.935 2 ;
        RECT 2.775 2.34 3.22 2.5 ;
        RECT 3.06 2.34 3.79 2.5 ;
        RECT 3.06 3.07 3.79 3.23 ;
        RECT 2.775 1.84 2.935 2.5 ;
        RECT 3.63 2.34 3.79 2.865 ;
        RECT 3.63 2.705 3.79 3.23 ;
        RECT 2.81 1.84 3.07 2 ;
        RECT 3.06 3.045 3.79 3.255 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.915 2.935 1.075 ;
        RECT 2.435 1.36 2.595 1.52 ;
        RECT 2.775 1.36 2.935 1.52 ;
        RECT 3.06 1.36 3.22 1.52 ;
        RECT 2.435 1.36 2.935 1.52 ;
        RECT 2.775 1.36 3.22 1.52 ;
        RECT 2.775 0.915 2.935 1.52 ;
        RECT 2.35 1.31 2.51 1.57 ;
        RECT 2.435 1.335 3.22 1.545 ;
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
        RECT 1.075 2.705 1.235 2.865 ;
        RECT 0.525 2.34 0.96 2.5 ;
        RECT 0.8 2.34 1.235 2.5 ;
        RECT 0.525 1.84 0.685 2.5 ;
        RECT 1.075 2.34 1.235 2.865 ;
        RECT 0.56 1.84 0.82 2 ;
        RECT 0.525 2.315 1.235 2.525 ;
    END
  END R
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.94 0.55 5.1 0.71 ;
        RECT 4.94 0.915 5.1 1.075 ;
        RECT 4.94 1.36 5.1 1.52 ;
        RECT 3.63 1.84 3.79 2 ;
        RECT 4.255 1.84 4.415 2 ;
        RECT 4.595 1.84 4.755 2 ;
        RECT 4.94 1.84 5.1 2 ;
        RECT 4.255 2.34 4.415 2.5 ;
        RECT 4.595 2.34 4.755 2.5 ;
        RECT 4.94 2.34 5.1 2.5 ;
        RECT 4.595 2.705 4.755 2.865 ;
        RECT 4.94 2.705 5.1 2.865 ;
        RECT 4.595 3.07 4.755 3.23 ;
        RECT 4.94 3.07 5.1 3.23 ;
        RECT 3.63 1.84 4.415 2 ;
        RECT 4.255 1.84 4.755 2 ;
        RECT 4.595 1.84 5.1 2 ;
        RECT 4.255 2.34 4.755 2.5 ;
        RECT 4.595 2.34 5.1 2.5 ;
        RECT 4.595 3.07 5.1 3.23 ;
        RECT 4.94 0.55 5.1 1.075 ;
        RECT 4.94 0.915 5.1 1.52 ;
        RECT 4.94 1.36 5.1 2 ;
        RECT 4.255 1.84 4.415 2.5 ;
        RECT 4.94 1.84 5.1 2.5 ;
        RECT 4.595 2.34 4.755 2.865 ;
        RECT 4.595 2.705 4.755 3.23 ;
        RECT 4.94 2.705 5.1 3.23 ;
        RECT 4.89 0.55 5.15 0.71 ;
        RECT 4.89 2.705 5.15 2.865 ;
        RECT 3.58 1.84 3.84 2 ;
        RECT 3.63 1.815 4.755 2.025 ;
        RECT 4.755 2.705 4.89 2.865 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.8 3.02 0.96 3.78 ;
        RECT 2.01 3.02 2.17 3.78 ;
        RECT 4.255 3.02 4.415 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.8 0 0.96 0.76 ;
        RECT 4.255 0 4.415 1.125 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.55 0.34 0.71 ;
      RECT 1.5 0.55 1.66 0.71 ;
      RECT 2.01 0.55 2.17 0.71 ;
      RECT 2.435 0.55 2.595 0.71 ;
      RECT 2.775 0.55 2.935 0.71 ;
      RECT 3.06 0.55 3.22 0.71 ;
      RECT 3.63 0.55 3.79 0.71 ;
      RECT 0.18 0.915 0.34 1.075 ;
      RECT 0.525 0.915 0.685 1.075 ;
      RECT 1.075 0.915 1.235 1.075 ;
      RECT 1.5 0.915 1.66 1.075 ;
      RECT 2.01 0.915 2.17 1.075 ;
      RECT 2.435 0.915 2.595 1.075 ;
      RECT 3.63 0.915 3.79 1.075 ;
      RECT 0.18 1.36 0.34 1.52 ;
      RECT 0.525 1.36 0.685 1.52 ;
      RECT 0.8 1.36 0.96 1.52 ;
      RECT 1.075 1.36 1.235 1.52 ;
      RECT 1.5 1.36 1.66 1.52 ;
      RECT 2.01 1.36 2.17 1.52 ;
      RECT 3.63 1.36 3.79 1.52 ;
      RECT 4.255 1.36 4.415 1.52 ;
      RECT 4.595 1.36 4.755 1.52 ;
      RECT 0.18 1.84 0.34 2 ;
      RECT 1.5 1.84 1.66 2 ;
      RECT 2.01 1.84 2.17 2 ;
      RECT 0.18 2.34 0.34 2.5 ;
      RECT 1.5 2.34 1.66 2.5 ;
      RECT 2.01 2.34 2.17 2.5 ;
      RECT 2.435 2.34 2.595 2.5 ;
      RECT 0.18 2.705 0.34 2.865 ;
      RECT 0.525 2.705 0.685 2.865 ;
      RECT 2.435 2.705 2.595 2.865 ;
      RECT 2.775 2.705 2.935 2.865 ;
      RECT 3.06 2.705 3.22 2.865 ;
      RECT 0.18 3.07 0.34 3.23 ;
      RECT 1.5 0.55 2.17 0.71 ;
      RECT 2.435 0.55 2.935 0.71 ;
      RECT 2.775 0.55 3.22 0.71 ;
      RECT 3.06 0.55 3.79 0.71 ;
      RECT 0.18 0.915 0.685 1.075 ;
      RECT 2.01 0.915 2.595 1.075 ;
      RECT 0.18 1.36 0.685 1.52 ;
      RECT 0.525 1.36 0.96 1.52 ;
      RECT 0.8 1.36 1.235 1.52 ;
      RECT 1.5 1.36 2.17 1.52 ;
      RECT 3.63 1.36 4.415 1.52 ;
      RECT 4.255 1.36 4.755 1.52 ;
      RECT 1.5 2.34 2.17 2.5 ;
      RECT 2.01 2.34 2.595 2.5 ;
      RECT 0.18 2.705 0.685 2.865 ;
      RECT 2.435 2.705 2.935 2.865 ;
      RECT 2.775 2.705 3.22 2.865 ;
      RECT 0.18 0.55 0.34 1.075 ;
      RECT 1.5 0.55 1.66 1.075 ;
      RECT 2.01 0.55 2.17 1.075 ;
      RECT 2.435 0.55 2.595 1.075 ;
      RECT 3.63 0.55 3.79 1.075 ;
      RECT 0.525 0.915 0.685 1.52 ;
      RECT 1.075 0.915 1.235 1.52 ;
      RECT 2.01 0.915 2.17 1.52 ;
      RECT 3.63 0.915 3.79 1.52 ;
      RECT 0.18 1.36 0.34 2 ;
      RECT 1.5 1.36 1.66 2 ;
      RECT 2.01 1.36 2.17 2 ;
      RECT 0.18 1.84 0.34 2.5 ;
      RECT 2.01 1.84 2.17 2.5 ;
      RECT 0.18 2.34 0.34 2.865 ;
      RECT 2.435 2.34 2.595 2.865 ;
      RECT 0.18 2.705 0.34 3.23 ;
      RECT 0.13 0.55 0.39 0.71 ;
      RECT 3.01 0.55 3.27 0.71 ;
      RECT 0.13 2.705 0.39 2.865 ;
      RECT 1.45 2.34 1.71 2.5 ;
      RECT 3.01 2.705 3.27 2.865 ;
      RECT 1.025 1.36 1.285 1.52 ;
      RECT 4.46 1.36 4.72 1.52 ;
  END
END C2R_1

END LIBRARY
