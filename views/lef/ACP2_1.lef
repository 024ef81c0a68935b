# LEF abstract of ACP2_1, written by kocgen from its layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ACP2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ACP2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.48 0.915 2.64 1.075 ;
        RECT 2.735 0.915 2.895 1.075 ;
        RECT 2.99 0.915 3.15 1.075 ;
        RECT 3.245 0.915 3.405 1.075 ;
        RECT 2.225 1.36 2.385 1.52 ;
        RECT 2.48 1.36 2.64 1.52 ;
        RECT 2.735 1.36 2.895 1.52 ;
        RECT 2.99 1.36 3.15 1.52 ;
        RECT 3.245 1.36 3.405 1.52 ;
        RECT 3.5 1.36 3.66 1.52 ;
        RECT 2.48 0.915 2.895 1.075 ;
        RECT 2.735 0.915 3.15 1.075 ;
        RECT 2.99 0.915 3.405 1.075 ;
        RECT 2.225 1.36 2.64 1.52 ;
        RECT 2.48 1.36 2.895 1.52 ;
        RECT 2.735 1.36 3.15 1.52 ;
        RECT 2.99 1.36 3.405 1.52 ;
        RECT 3.245 1.36 3.66 1.52 ;
        RECT 3.245 0.915 3.405 1.52 ;
        RECT 2.225 1.31 2.385 1.57 ;
        RECT 3.28 1.36 3.54 1.52 ;
        RECT 2.48 1.335 3.405 1.545 ;
        RECT 2.385 1.335 2.48 1.545 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.84 2.895 2 ;
        RECT 2.99 1.84 3.15 2 ;
        RECT 3.245 1.84 3.405 2 ;
        RECT 3.5 1.84 3.66 2 ;
        RECT 2.735 1.84 3.15 2 ;
        RECT 2.99 1.84 3.405 2 ;
        RECT 3.245 1.84 3.66 2 ;
        RECT 2.82 1.79 2.98 2.05 ;
        RECT 2.735 1.815 3.66 2.025 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.915 0.34 1.075 ;
        RECT 0.18 1.36 0.34 1.52 ;
        RECT 0.605 1.36 0.765 1.52 ;
        RECT 0.89 1.36 1.05 1.52 ;
        RECT 1.36 1.36 1.52 1.52 ;
        RECT 0.18 1.84 0.34 2 ;
        RECT 0.18 2.34 0.34 2.5 ;
        RECT 0.18 1.36 0.765 1.52 ;
        RECT 0.605 1.36 1.05 1.52 ;
        RECT 0.89 1.36 1.52 1.52 ;
        RECT 0.18 0.915 0.34 1.52 ;
        RECT 0.18 1.36 0.34 2 ;
        RECT 0.18 1.84 0.34 2.5 ;
        RECT 0.13 0.915 0.39 1.075 ;
        RECT 0.13 2.34 0.39 2.5 ;
        RECT 1.31 1.36 1.57 1.52 ;
        RECT 0.605 1.335 1.52 1.545 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.89 3.02 1.05 3.78 ;
        RECT 2.99 3.02 3.15 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.89 0 1.05 1.125 ;
        RECT 3.5 0 3.66 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.885 0.915 2.045 1.075 ;
      RECT 1.885 1.36 2.045 1.52 ;
      RECT 0.605 1.84 0.765 2 ;
      RECT 0.89 1.84 1.05 2 ;
      RECT 1.36 1.84 1.52 2 ;
      RECT 1.885 1.84 2.045 2 ;
      RECT 0.605 2.34 0.765 2.5 ;
      RECT 0.89 2.34 1.05 2.5 ;
      RECT 1.36 2.34 1.52 2.5 ;
      RECT 1.885 2.34 2.045 2.5 ;
      RECT 2.48 2.34 2.64 2.5 ;
      RECT 2.735 2.34 2.895 2.5 ;
      RECT 2.99 2.34 3.15 2.5 ;
      RECT 3.245 2.34 3.405 2.5 ;
      RECT 3.5 2.34 3.66 2.5 ;
      RECT 1.885 2.705 2.045 2.865 ;
      RECT 2.48 2.705 2.64 2.865 ;
      RECT 2.735 2.705 2.895 2.865 ;
      RECT 3.245 2.705 3.405 2.865 ;
      RECT 3.5 2.705 3.66 2.865 ;
      RECT 1.36 3.07 1.52 3.23 ;
      RECT 1.885 3.07 2.045 3.23 ;
      RECT 0.605 1.84 1.05 2 ;
      RECT 0.89 1.84 1.52 2 ;
      RECT 0.605 2.34 1.05 2.5 ;
      RECT 0.89 2.34 1.52 2.5 ;
      RECT 1.36 2.34 2.045 2.5 ;
      RECT 2.48 2.34 2.895 2.5 ;
      RECT 2.735 2.34 3.15 2.5 ;
      RECT 2.99 2.34 3.405 2.5 ;
      RECT 2.48 2.705 2.895 2.865 ;
      RECT 3.245 2.705 3.66 2.865 ;
      RECT 1.36 3.07 2.045 3.23 ;
      RECT 1.885 0.915 2.045 1.52 ;
      RECT 1.885 1.36 2.045 2 ;
      RECT 0.605 1.84 0.765 2.5 ;
      RECT 0.89 1.84 1.05 2.5 ;
      RECT 1.36 1.84 1.52 2.5 ;
      RECT 1.885 1.84 2.045 2.5 ;
      RECT 1.885 2.34 2.045 2.865 ;
      RECT 2.48 2.34 2.64 2.865 ;
      RECT 2.735 2.34 2.895 2.865 ;
      RECT 3.245 2.34 3.405 2.865 ;
      RECT 3.5 2.34 3.66 2.865 ;
      RECT 1.885 2.705 2.045 3.23 ;
      RECT 1.885 0.865 2.045 1.125 ;
      RECT 1.835 2.705 2.095 2.865 ;
      RECT 2.43 2.705 2.69 2.865 ;
      RECT 3.45 2.34 3.71 2.5 ;
      RECT 0.52 1.79 0.68 2.05 ;
      RECT 3.405 2.34 3.5 2.5 ;
      RECT 2.64 2.34 2.735 2.865 ;
      RECT 3.405 2.34 3.5 2.865 ;
      RECT 0.765 1.84 0.89 2.5 ;
  END
END ACP2_1

END LIBRARY
