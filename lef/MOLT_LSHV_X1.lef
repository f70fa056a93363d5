# MOLT_LSHV_X1: written by molt/views/lef.py from the lshv topology
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MOLT_LSHV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MOLT_LSHV_X1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.285 1.51 0.635 1.77 ;
        RECT 2.56 0.4 2.82 0.75 ;
      LAYER Metal2 ;
        RECT 0.36 1.495 0.56 1.785 ;
        RECT 0.36 1.54 2.79 1.74 ;
        RECT 2.59 0.475 2.79 1.74 ;
        RECT 2.59 0.43 2.79 0.72 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.53 0.94 7.69 1.88 ;
        RECT 5.98 4.31 6.14 4.91 ;
        RECT 7.505 1.265 7.715 1.555 ;
        RECT 5.955 4.465 6.165 4.755 ;
      LAYER Metal2 ;
        RECT 7.51 1.265 7.71 1.555 ;
        RECT 5.96 4.465 6.16 4.755 ;
        RECT 7.51 1.31 7.71 3.45 ;
        RECT 5.96 3.25 7.71 3.45 ;
        RECT 5.96 3.25 6.16 4.71 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 2.15 0.54 3.09 ;
        RECT 0.38 2.15 0.54 3.78 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.95 4.31 5.11 4.91 ;
        RECT 4.95 5.54 5.11 5.8 ;
        RECT 6.49 4.18 6.65 5.8 ;
        RECT 4.95 4.31 5.11 5.8 ;
        RECT 4.925 4.245 5.135 4.675 ;
        RECT 6.465 4.245 6.675 4.675 ;
      LAYER Metal2 ;
        RECT 4.93 4.1 5.13 4.82 ;
        RECT 6.47 4.1 6.67 4.82 ;
        RECT 2.1 2.955 2.3 3.245 ;
        RECT 2.1 4.315 2.3 4.605 ;
        RECT 2.1 3 2.3 4.56 ;
      LAYER Metal3 ;
        RECT 0 2.88 9.6 3.32 ;
        RECT 0 4.24 9.6 4.68 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 0.55 0.54 1.15 ;
        RECT 0.38 -0.22 0.54 1.15 ;
        RECT 2.12 1.08 2.28 2.7 ;
        RECT 4.08 1.08 4.24 2.7 ;
        RECT 6.04 1.08 6.2 2.7 ;
        RECT 6.55 0.94 6.71 1.88 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
        RECT 2.12 -0.22 2.28 2.7 ;
        RECT 4.08 -0.22 4.24 2.7 ;
        RECT 6.04 -0.22 6.2 2.7 ;
        RECT 6.55 -0.22 6.71 1.88 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.55 1.05 1.15 ;
      RECT 0.89 2.15 1.05 3.09 ;
      RECT 0.89 0.55 1.05 3.09 ;
      RECT 3.54 0.4 3.8 0.75 ;
      RECT 3.1 1.08 3.26 2.7 ;
      RECT 4.52 3.03 4.78 3.38 ;
      RECT 5.5 3.03 5.76 3.38 ;
      RECT 5.06 1.08 5.22 2.7 ;
      RECT 6.99 0.4 7.25 0.75 ;
      RECT 4.385 5.01 4.645 5.36 ;
      RECT 3.92 5.54 4.08 5.8 ;
      RECT 5.415 5.98 5.675 6.33 ;
      RECT 5.98 5.54 6.14 5.8 ;
      RECT 0.89 3.03 4.78 3.19 ;
      RECT 0.89 2.93 1.05 3.19 ;
      RECT 5.035 2.41 5.245 2.7 ;
      RECT 5.98 5.54 6.14 6.655 ;
      RECT 5.955 6.51 6.165 6.8 ;
      RECT 3.92 4.18 4.08 6.33 ;
      RECT 3.92 5.98 5.675 6.33 ;
      RECT 3.895 4.18 4.105 4.47 ;
      RECT 3.075 1.745 3.285 2.035 ;
    LAYER Via1 ;
      RECT 4.935 4.365 5.125 4.555 ;
      RECT 6.475 4.365 6.665 4.555 ;
      RECT 0.365 1.545 0.555 1.735 ;
      RECT 2.595 0.48 2.785 0.67 ;
      RECT 5.045 2.46 5.235 2.65 ;
      RECT 5.965 6.56 6.155 6.75 ;
      RECT 4.42 5.09 4.61 5.28 ;
      RECT 3.905 4.23 4.095 4.42 ;
      RECT 3.085 1.795 3.275 1.985 ;
      RECT 7.025 0.48 7.215 0.67 ;
      RECT 7.515 1.315 7.705 1.505 ;
      RECT 5.965 4.515 6.155 4.705 ;
    LAYER Metal2 ;
      RECT 5.04 2.41 5.24 2.7 ;
      RECT 5.96 6.51 6.16 6.8 ;
      RECT 5.04 2.455 5.24 3.45 ;
      RECT 4.415 3.25 5.24 3.45 ;
      RECT 4.415 3.25 4.615 6.755 ;
      RECT 4.415 6.555 6.16 6.755 ;
      RECT 4.415 5.04 4.615 5.33 ;
      RECT 3.9 4.18 4.1 4.47 ;
      RECT 3.08 1.745 3.28 2.035 ;
      RECT 3.9 3.25 4.1 4.425 ;
      RECT 3.08 3.25 4.1 3.45 ;
      RECT 3.08 0.475 3.28 3.45 ;
      RECT 3.08 0.475 7.22 0.675 ;
      RECT 7.02 0.43 7.22 0.72 ;
    LAYER Via2 ;
      RECT 4.935 4.365 5.125 4.555 ;
      RECT 6.475 4.365 6.665 4.555 ;
      RECT 2.105 3.005 2.295 3.195 ;
      RECT 2.105 4.365 2.295 4.555 ;
  END
END MOLT_LSHV_X1
END LIBRARY
