# MOLT_LSC_X1: written by molt/views/lef.py from the lsc topology
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MOLT_LSC_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MOLT_LSC_X1 0 0 ;
  SIZE 12 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.74 1.33 1 2.09 ;
      LAYER Metal2 ;
        RECT 0.77 1.61 1.87 1.81 ;
        RECT 1.67 1.61 1.87 6.585 ;
        RECT 0.725 1.61 1.015 1.81 ;
        RECT 1.67 6.34 1.87 7.45 ;
        RECT 1.625 7.205 3.145 7.405 ;
        RECT 1.625 6.385 3.145 6.585 ;
      LAYER Metal3 ;
        RECT 1.625 7.205 3.145 7.405 ;
        RECT 1.625 6.385 3.145 6.585 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.6 5.57 4.76 5.83 ;
        RECT 3.955 4.99 4.215 5.15 ;
        RECT 4.6 4.99 4.76 5.57 ;
        RECT 3.955 4.99 4.76 5.15 ;
        RECT 8.94 4.255 9.1 4.515 ;
        RECT 8.065 4.895 8.325 5.245 ;
        RECT 4.535 4.965 4.825 5.175 ;
        RECT 8.915 4.24 9.125 4.53 ;
        RECT 8.89 4.255 9.15 5.015 ;
      LAYER Metal2 ;
        RECT 4.58 4.97 9.12 5.17 ;
        RECT 8.92 4.285 9.12 5.17 ;
        RECT 4.535 4.97 4.825 5.17 ;
        RECT 8.92 4.025 9.12 4.745 ;
        RECT 3.355 6.75 3.555 7.04 ;
        RECT 2.08 6.795 3.6 6.995 ;
        RECT 3.355 4.97 3.555 6.995 ;
        RECT 3.355 4.97 4.78 5.17 ;
      LAYER Metal3 ;
        RECT 2.08 6.795 3.6 6.995 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 2.92 0.95 3.18 ;
        RECT 0.79 4.38 0.95 4.64 ;
        RECT 0.79 2.92 0.95 3.78 ;
        RECT 0.79 3.78 0.95 4.64 ;
        RECT 5.11 1.73 5.27 1.99 ;
        RECT 5.11 5.57 5.27 5.83 ;
        RECT 5.11 1.73 5.27 3.78 ;
        RECT 5.11 3.78 5.27 5.83 ;
        RECT 3.36 3.63 3.62 3.93 ;
        RECT 0 3.56 12 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 8.4 3.045 8.56 3.305 ;
        RECT 8.43 4.255 8.59 4.515 ;
        RECT 8.975 3.095 9.235 3.255 ;
        RECT 8.4 3.045 9.29 3.305 ;
        RECT 8.4 3.045 8.56 3.38 ;
        RECT 8.43 4.18 8.59 4.745 ;
        RECT 8.375 3.09 8.585 3.38 ;
        RECT 8.405 4.18 8.615 4.47 ;
      LAYER Metal2 ;
        RECT 8.38 3.135 8.58 3.88 ;
        RECT 8.38 3.68 8.61 3.88 ;
        RECT 8.41 3.68 8.61 4.425 ;
        RECT 8.38 2.875 8.58 3.595 ;
        RECT 8.41 3.965 8.61 4.685 ;
        RECT 8.335 3.68 8.625 3.88 ;
      LAYER Metal3 ;
        RECT 0 3.56 12 4 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 0.55 0.95 0.81 ;
        RECT 0.79 6.75 0.95 7.01 ;
        RECT 0.79 0 0.95 0.81 ;
        RECT 0.79 6.75 0.95 7.56 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0 7.34 12 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.65 0.44 0.91 ;
      RECT 1.3 0.55 1.46 0.81 ;
      RECT 0.28 2.52 0.44 3.12 ;
      RECT 1.3 2.92 1.46 3.18 ;
      RECT 1.3 6.75 1.46 7.01 ;
      RECT 1.3 4.38 1.46 4.64 ;
      RECT 0.74 5.675 1 6.025 ;
      RECT 0.28 0.91 0.44 2.52 ;
      RECT 1.3 0.81 1.46 2.92 ;
      RECT 1.3 4.64 1.46 6.75 ;
      RECT 0.255 1.565 0.465 1.855 ;
      RECT 2.22 0.51 2.38 1.45 ;
      RECT 2.73 0.51 2.89 1.45 ;
      RECT 2.22 6.11 2.38 7.05 ;
      RECT 2.73 6.11 2.89 7.05 ;
      RECT 1.3 0.55 2.38 0.71 ;
      RECT 1.3 6.85 2.38 7.01 ;
      RECT 4.09 1.31 4.25 1.91 ;
      RECT 4.6 1.73 4.76 1.99 ;
      RECT 3.955 2.41 4.215 2.57 ;
      RECT 4.09 5.65 4.25 6.25 ;
      RECT 4.805 0.78 5.065 1.13 ;
      RECT 4.805 6.43 5.065 6.78 ;
      RECT 2.73 0.78 5.065 1.13 ;
      RECT 2.73 0.955 2.89 1.45 ;
      RECT 4.09 0.955 4.25 1.31 ;
      RECT 2.73 6.43 5.065 6.78 ;
      RECT 2.73 6.11 2.89 6.605 ;
      RECT 4.09 6.25 4.25 6.605 ;
      RECT 4.6 1.99 4.76 2.57 ;
      RECT 3.955 2.41 4.76 2.57 ;
      RECT 7.83 3.045 7.99 3.305 ;
      RECT 8.635 2.315 8.895 2.665 ;
      RECT 7.83 2.345 7.99 3.305 ;
      RECT 4.535 2.385 4.825 2.595 ;
      RECT 7.765 2.385 8.055 2.595 ;
    LAYER Via1 ;
      RECT 0.265 1.615 0.455 1.805 ;
      RECT 0.775 5.755 0.965 5.945 ;
      RECT 8.385 3.14 8.575 3.33 ;
      RECT 8.415 4.23 8.605 4.42 ;
      RECT 4.585 2.395 4.775 2.585 ;
      RECT 8.67 2.395 8.86 2.585 ;
      RECT 7.815 2.395 8.005 2.585 ;
      RECT 4.585 4.975 4.775 5.165 ;
      RECT 8.925 4.29 9.115 4.48 ;
      RECT 8.1 4.975 8.29 5.165 ;
      RECT 0.775 1.615 0.965 1.805 ;
    LAYER Metal2 ;
      RECT 0.26 1.61 0.46 5.95 ;
      RECT 0.26 5.75 0.97 5.95 ;
      RECT 0.26 1.565 0.46 1.855 ;
      RECT 0.51 5.75 1.23 5.95 ;
      RECT 4.58 2.39 8.865 2.59 ;
      RECT 4.535 2.39 4.825 2.59 ;
      RECT 8.62 2.39 8.91 2.59 ;
      RECT 2.15 0.11 2.35 2.04 ;
      RECT 3.835 0.52 4.035 1.63 ;
      RECT 2.105 0.155 3.625 0.355 ;
      RECT 2.56 0.565 4.08 0.765 ;
      RECT 2.105 0.975 3.625 1.175 ;
      RECT 2.56 1.385 4.08 1.585 ;
      RECT 2.105 1.795 3.625 1.995 ;
      RECT 3.835 1.385 4.035 2.59 ;
      RECT 3.835 2.39 4.78 2.59 ;
      RECT 0.26 0.155 0.46 1.81 ;
      RECT 0.26 0.11 0.46 0.4 ;
    LAYER Via2 ;
      RECT 8.385 3.685 8.575 3.875 ;
      RECT 2.155 0.16 2.345 0.35 ;
      RECT 3.84 0.57 4.03 0.76 ;
      RECT 2.155 0.98 2.345 1.17 ;
      RECT 3.84 1.39 4.03 1.58 ;
      RECT 2.155 1.8 2.345 1.99 ;
      RECT 0.265 0.16 0.455 0.35 ;
      RECT 1.675 7.21 1.865 7.4 ;
      RECT 3.36 6.8 3.55 6.99 ;
      RECT 1.675 6.39 1.865 6.58 ;
    LAYER Metal3 ;
      RECT 2.105 0.155 3.625 0.355 ;
      RECT 2.56 0.565 4.08 0.765 ;
      RECT 2.105 0.975 3.625 1.175 ;
      RECT 2.56 1.385 4.08 1.585 ;
      RECT 2.105 1.795 3.625 1.995 ;
      RECT 0.26 0.155 2.35 0.355 ;
      RECT 0.215 0.155 0.505 0.355 ;
  END
END MOLT_LSC_X1
END LIBRARY
