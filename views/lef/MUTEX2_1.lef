# LEF abstract of MUTEX2_1, written by kocgen from its layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MUTEX2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MUTEX2_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.915 0.34 1.075 ;
        RECT 0.435 0.915 0.595 1.075 ;
        RECT 0.775 0.915 0.935 1.075 ;
        RECT 0.435 1.36 0.595 1.52 ;
        RECT 0.18 0.915 0.595 1.075 ;
        RECT 0.435 0.915 0.935 1.075 ;
        RECT 0.435 0.915 0.595 1.52 ;
        RECT 0.3 1.36 0.56 1.52 ;
        RECT 0.18 0.89 0.935 1.1 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 0.55 4.675 0.71 ;
        RECT 4.77 0.55 4.93 0.71 ;
        RECT 5.025 0.55 5.185 0.71 ;
        RECT 5.42 0.55 5.58 0.71 ;
        RECT 4.515 0.915 4.675 1.075 ;
        RECT 4.77 0.915 4.93 1.075 ;
        RECT 5.025 0.915 5.185 1.075 ;
        RECT 5.025 1.36 5.185 1.52 ;
        RECT 4.515 0.55 4.93 0.71 ;
        RECT 4.77 0.55 5.185 0.71 ;
        RECT 5.025 0.55 5.58 0.71 ;
        RECT 4.515 0.915 4.93 1.075 ;
        RECT 4.77 0.915 5.185 1.075 ;
        RECT 4.515 0.55 4.675 1.075 ;
        RECT 5.025 0.55 5.185 1.075 ;
        RECT 5.025 0.915 5.185 1.52 ;
        RECT 4.89 1.36 5.15 1.52 ;
        RECT 4.77 0.525 5.58 0.735 ;
        RECT 4.675 0.55 4.77 0.735 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.58 0.55 3.74 0.71 ;
        RECT 3.58 0.915 3.74 1.075 ;
        RECT 3.835 0.915 3.995 1.075 ;
        RECT 3.835 1.36 3.995 1.52 ;
        RECT 2.305 1.84 2.465 2 ;
        RECT 2.56 1.84 2.72 2 ;
        RECT 2.815 1.84 2.975 2 ;
        RECT 3.07 1.84 3.23 2 ;
        RECT 3.325 1.84 3.485 2 ;
        RECT 3.58 1.84 3.74 2 ;
        RECT 3.835 1.84 3.995 2 ;
        RECT 3.07 2.34 3.23 2.5 ;
        RECT 3.58 0.915 3.995 1.075 ;
        RECT 2.305 1.84 2.72 2 ;
        RECT 2.56 1.84 2.975 2 ;
        RECT 2.815 1.84 3.23 2 ;
        RECT 3.07 1.84 3.485 2 ;
        RECT 3.325 1.84 3.74 2 ;
        RECT 3.58 1.84 3.995 2 ;
        RECT 3.58 0.55 3.74 1.075 ;
        RECT 3.835 0.915 3.995 1.52 ;
        RECT 3.835 1.36 3.995 2 ;
        RECT 3.07 1.84 3.23 2.5 ;
        RECT 3.53 0.55 3.79 0.71 ;
        RECT 3.02 2.34 3.28 2.5 ;
        RECT 2.255 1.84 2.515 2 ;
        RECT 3.07 1.815 3.995 2.025 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 0.55 2.465 0.71 ;
        RECT 1.795 0.915 1.955 1.075 ;
        RECT 2.05 0.915 2.21 1.075 ;
        RECT 2.305 0.915 2.465 1.075 ;
        RECT 2.56 0.915 2.72 1.075 ;
        RECT 3.07 0.915 3.23 1.075 ;
        RECT 1.795 1.36 1.955 1.52 ;
        RECT 2.56 1.36 2.72 1.52 ;
        RECT 2.815 1.36 2.975 1.52 ;
        RECT 3.07 1.36 3.23 1.52 ;
        RECT 3.325 1.36 3.485 1.52 ;
        RECT 1.795 1.84 1.955 2 ;
        RECT 1.795 2.34 1.955 2.5 ;
        RECT 2.05 2.34 2.21 2.5 ;
        RECT 2.305 2.34 2.465 2.5 ;
        RECT 2.56 2.34 2.72 2.5 ;
        RECT 1.795 0.915 2.21 1.075 ;
        RECT 2.05 0.915 2.465 1.075 ;
        RECT 2.305 0.915 2.72 1.075 ;
        RECT 2.56 1.36 2.975 1.52 ;
        RECT 2.815 1.36 3.23 1.52 ;
        RECT 3.07 1.36 3.485 1.52 ;
        RECT 1.795 2.34 2.21 2.5 ;
        RECT 2.05 2.34 2.465 2.5 ;
        RECT 2.305 2.34 2.72 2.5 ;
        RECT 2.305 0.55 2.465 1.075 ;
        RECT 1.795 0.915 1.955 1.52 ;
        RECT 2.56 0.915 2.72 1.52 ;
        RECT 3.07 0.915 3.23 1.52 ;
        RECT 1.795 1.36 1.955 2 ;
        RECT 1.795 1.84 1.955 2.5 ;
        RECT 2 0.915 2.26 1.075 ;
        RECT 2.51 2.34 2.77 2.5 ;
        RECT 3.19 1.36 3.45 1.52 ;
        RECT 1.795 2.315 2.72 2.525 ;
    END
  END G2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.775 3.02 0.935 3.78 ;
        RECT 4.77 3.02 4.93 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.455 0 1.615 0.76 ;
        RECT 2.815 0 2.975 0.76 ;
        RECT 4.175 0 4.335 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.55 0.34 0.71 ;
      RECT 0.435 0.55 0.595 0.71 ;
      RECT 0.775 0.55 0.935 0.71 ;
      RECT 1.115 0.55 1.275 0.71 ;
      RECT 1.115 0.915 1.275 1.075 ;
      RECT 5.42 0.915 5.58 1.075 ;
      RECT 0.775 1.36 0.935 1.52 ;
      RECT 1.115 1.36 1.275 1.52 ;
      RECT 1.455 1.36 1.615 1.52 ;
      RECT 4.175 1.36 4.335 1.52 ;
      RECT 4.515 1.36 4.675 1.52 ;
      RECT 5.42 1.36 5.58 1.52 ;
      RECT 0.18 1.84 0.34 2 ;
      RECT 0.435 1.84 0.595 2 ;
      RECT 0.775 1.84 0.935 2 ;
      RECT 1.115 1.84 1.275 2 ;
      RECT 1.455 1.84 1.615 2 ;
      RECT 4.175 1.84 4.335 2 ;
      RECT 4.515 1.84 4.675 2 ;
      RECT 4.77 1.84 4.93 2 ;
      RECT 5.025 1.84 5.185 2 ;
      RECT 5.42 1.84 5.58 2 ;
      RECT 0.18 2.34 0.34 2.5 ;
      RECT 0.435 2.34 0.595 2.5 ;
      RECT 0.775 2.34 0.935 2.5 ;
      RECT 1.115 2.34 1.275 2.5 ;
      RECT 1.455 2.34 1.615 2.5 ;
      RECT 3.58 2.34 3.74 2.5 ;
      RECT 3.835 2.34 3.995 2.5 ;
      RECT 4.175 2.34 4.335 2.5 ;
      RECT 4.515 2.34 4.675 2.5 ;
      RECT 4.77 2.34 4.93 2.5 ;
      RECT 5.025 2.34 5.185 2.5 ;
      RECT 5.42 2.34 5.58 2.5 ;
      RECT 0.18 2.705 0.34 2.865 ;
      RECT 0.435 2.705 0.595 2.865 ;
      RECT 1.115 2.705 1.275 2.865 ;
      RECT 1.455 2.705 1.615 2.865 ;
      RECT 1.795 2.705 1.955 2.865 ;
      RECT 2.05 2.705 2.21 2.865 ;
      RECT 2.305 2.705 2.465 2.865 ;
      RECT 2.56 2.705 2.72 2.865 ;
      RECT 2.815 2.705 2.975 2.865 ;
      RECT 3.07 2.705 3.23 2.865 ;
      RECT 3.325 2.705 3.485 2.865 ;
      RECT 3.58 2.705 3.74 2.865 ;
      RECT 3.835 2.705 3.995 2.865 ;
      RECT 4.175 2.705 4.335 2.865 ;
      RECT 4.515 2.705 4.675 2.865 ;
      RECT 5.025 2.705 5.185 2.865 ;
      RECT 5.42 2.705 5.58 2.865 ;
      RECT 0.18 3.07 0.34 3.23 ;
      RECT 0.435 3.07 0.595 3.23 ;
      RECT 1.115 3.07 1.275 3.23 ;
      RECT 1.455 3.07 1.615 3.23 ;
      RECT 1.795 3.07 1.955 3.23 ;
      RECT 2.05 3.07 2.21 3.23 ;
      RECT 2.305 3.07 2.465 3.23 ;
      RECT 2.56 3.07 2.72 3.23 ;
      RECT 2.815 3.07 2.975 3.23 ;
      RECT 3.07 3.07 3.23 3.23 ;
      RECT 3.325 3.07 3.485 3.23 ;
      RECT 3.58 3.07 3.74 3.23 ;
      RECT 3.835 3.07 3.995 3.23 ;
      RECT 4.175 3.07 4.335 3.23 ;
      RECT 5.42 3.07 5.58 3.23 ;
      RECT 0.18 0.55 0.595 0.71 ;
      RECT 0.435 0.55 0.935 0.71 ;
      RECT 0.775 0.55 1.275 0.71 ;
      RECT 0.775 1.36 1.275 1.52 ;
      RECT 1.115 1.36 1.615 1.52 ;
      RECT 4.175 1.36 4.675 1.52 ;
      RECT 0.18 1.84 0.595 2 ;
      RECT 0.435 1.84 0.935 2 ;
      RECT 4.515 1.84 4.93 2 ;
      RECT 4.77 1.84 5.185 2 ;
      RECT 5.025 1.84 5.58 2 ;
      RECT 0.18 2.34 0.595 2.5 ;
      RECT 0.775 2.34 1.275 2.5 ;
      RECT 3.58 2.34 3.995 2.5 ;
      RECT 3.835 2.34 4.335 2.5 ;
      RECT 4.515 2.34 4.93 2.5 ;
      RECT 4.77 2.34 5.185 2.5 ;
      RECT 1.455 2.705 1.955 2.865 ;
      RECT 1.795 2.705 2.21 2.865 ;
      RECT 2.05 2.705 2.465 2.865 ;
      RECT 2.305 2.705 2.72 2.865 ;
      RECT 2.56 2.705 2.975 2.865 ;
      RECT 2.815 2.705 3.23 2.865 ;
      RECT 3.07 2.705 3.485 2.865 ;
      RECT 3.325 2.705 3.74 2.865 ;
      RECT 3.58 2.705 3.995 2.865 ;
      RECT 4.175 2.705 4.675 2.865 ;
      RECT 5.025 2.705 5.58 2.865 ;
      RECT 0.18 3.07 0.595 3.23 ;
      RECT 1.115 3.07 1.615 3.23 ;
      RECT 1.455 3.07 1.955 3.23 ;
      RECT 1.795 3.07 2.21 3.23 ;
      RECT 2.05 3.07 2.465 3.23 ;
      RECT 2.305 3.07 2.72 3.23 ;
      RECT 2.56 3.07 2.975 3.23 ;
      RECT 2.815 3.07 3.23 3.23 ;
      RECT 3.07 3.07 3.485 3.23 ;
      RECT 3.325 3.07 3.74 3.23 ;
      RECT 3.58 3.07 3.995 3.23 ;
      RECT 3.835 3.07 4.335 3.23 ;
      RECT 1.115 0.55 1.275 1.075 ;
      RECT 1.115 0.915 1.275 1.52 ;
      RECT 5.42 0.915 5.58 1.52 ;
      RECT 0.775 1.36 0.935 2 ;
      RECT 1.455 1.36 1.615 2 ;
      RECT 4.175 1.36 4.335 2 ;
      RECT 5.42 1.36 5.58 2 ;
      RECT 0.18 1.84 0.34 2.5 ;
      RECT 1.115 1.84 1.275 2.5 ;
      RECT 1.455 1.84 1.615 2.5 ;
      RECT 4.175 1.84 4.335 2.5 ;
      RECT 4.515 1.84 4.675 2.5 ;
      RECT 5.42 1.84 5.58 2.5 ;
      RECT 0.18 2.34 0.34 2.865 ;
      RECT 1.115 2.34 1.275 2.865 ;
      RECT 1.455 2.34 1.615 2.865 ;
      RECT 3.58 2.34 3.74 2.865 ;
      RECT 4.515 2.34 4.675 2.865 ;
      RECT 5.42 2.34 5.58 2.865 ;
      RECT 0.18 2.705 0.34 3.23 ;
      RECT 0.435 2.705 0.595 3.23 ;
      RECT 1.115 2.705 1.275 3.23 ;
      RECT 4.175 2.705 4.335 3.23 ;
      RECT 5.42 2.705 5.58 3.23 ;
      RECT 0.13 0.55 0.39 0.71 ;
      RECT 5.37 0.915 5.63 1.075 ;
      RECT 0.13 3.07 0.39 3.23 ;
      RECT 1.455 2.29 1.615 2.55 ;
      RECT 4.125 3.07 4.385 3.23 ;
      RECT 5.37 2.34 5.63 2.5 ;
      RECT 1.115 1.79 1.275 2.05 ;
      RECT 4.38 1.36 4.64 1.52 ;
      RECT 0.34 2.705 0.435 2.865 ;
      RECT 0.34 2.705 0.435 3.23 ;
  END
END MUTEX2_1

END LIBRARY
