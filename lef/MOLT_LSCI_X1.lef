# MOLT_LSCI_X1: written by molt/views/lef.py from the lsci topology
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MOLT_LSCI_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MOLT_LSCI_X1 0 0 ;
  SIZE 42.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.59 1.445 1.85 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.35 1.42 8.51 3.38 ;
        RECT 10.9 3.02 11.06 3.28 ;
        RECT 8.325 3.005 8.535 3.295 ;
        RECT 10.765 3.045 11.195 3.255 ;
      LAYER Metal2 ;
        RECT 8.33 3.005 8.53 3.295 ;
        RECT 10.835 3.05 11.125 3.25 ;
        RECT 8.33 3.05 11.08 3.25 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 2.09 1.35 3.03 ;
        RECT 1.19 2.09 1.35 3.78 ;
        RECT 0.68 4.29 0.84 5.23 ;
        RECT 0.68 3.78 0.84 5.23 ;
        RECT 2.825 3.56 3.085 3.91 ;
        RECT 4.625 3.56 4.885 3.91 ;
        RECT 10.39 3.02 10.55 3.28 ;
        RECT 11.41 3.02 11.57 3.28 ;
        RECT 10.7 4.18 10.86 4.44 ;
        RECT 11.92 3.12 12.08 3.38 ;
        RECT 13.67 4.31 13.83 4.57 ;
        RECT 0 3.56 42.24 4 ;
        RECT 10.39 3.02 10.55 3.78 ;
        RECT 11.41 3.02 11.57 3.78 ;
        RECT 11.92 3.12 12.08 3.78 ;
        RECT 10.7 3.78 10.86 4.44 ;
        RECT 13.6 3.78 13.905 4.7 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.82 3.12 6.98 3.38 ;
        RECT 7.33 1.49 7.49 2.77 ;
        RECT 7.84 1.42 8 3.38 ;
        RECT 7.64 4.18 7.8 4.44 ;
        RECT 8.15 4.79 8.31 6.07 ;
        RECT 6.82 3.04 8 3.33 ;
        RECT 7.64 4.23 8.36 4.52 ;
        RECT 7.33 2.77 7.49 3.04 ;
        RECT 8.15 4.52 8.31 4.79 ;
        RECT 7.815 3.04 8.025 3.33 ;
        RECT 7.815 4.23 8.025 4.52 ;
      LAYER Metal2 ;
        RECT 7.82 3.04 8.02 3.33 ;
        RECT 7.82 3.085 8.02 3.88 ;
        RECT 7.82 4.23 8.02 4.52 ;
        RECT 7.82 3.68 8.02 4.475 ;
        RECT 7.82 3.635 8.02 3.925 ;
      LAYER Metal3 ;
        RECT 0 3.56 42.24 4 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 0.63 1.35 1.23 ;
        RECT 1.19 -0.22 1.35 1.23 ;
        RECT 0.68 6.33 0.84 6.93 ;
        RECT 0.68 6.33 0.84 7.78 ;
        RECT 0 -0.22 42.24 0.22 ;
        RECT 0 7.34 42.24 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.68 0.63 0.84 1.23 ;
      RECT 1.7 0.63 1.86 1.23 ;
      RECT 0.68 2.09 0.84 3.03 ;
      RECT 1.7 2.09 1.86 3.03 ;
      RECT 0.68 0.63 0.84 3.03 ;
      RECT 1.7 0.63 1.86 3.03 ;
      RECT 1.19 4.29 1.35 5.23 ;
      RECT 1.19 6.33 1.35 6.93 ;
      RECT 0.63 5.59 0.89 5.94 ;
      RECT 1.19 4.29 1.35 6.93 ;
      RECT 0.655 2.74 0.865 3.03 ;
      RECT 2.62 1.42 2.78 3.38 ;
      RECT 3.13 1.42 3.29 3.38 ;
      RECT 2.62 4.18 2.78 6.14 ;
      RECT 3.13 4.18 3.29 6.14 ;
      RECT 1.7 1.42 2.78 1.58 ;
      RECT 1.19 5.98 2.78 6.14 ;
      RECT 4.42 1.42 4.58 3.38 ;
      RECT 4.93 1.42 5.09 3.38 ;
      RECT 6.08 2.59 6.34 2.94 ;
      RECT 5.44 3.12 5.6 3.38 ;
      RECT 8.045 0.89 8.305 1.24 ;
      RECT 4.42 4.18 4.58 6.14 ;
      RECT 4.93 4.18 5.09 6.14 ;
      RECT 6.9 4.62 7.16 4.97 ;
      RECT 6.26 4.18 6.42 4.44 ;
      RECT 10.595 2.39 10.855 2.74 ;
      RECT 11.87 4.62 12.13 4.97 ;
      RECT 13.14 4.18 13.3 4.44 ;
      RECT 13.09 2.59 13.35 2.94 ;
      RECT 14.36 3.12 14.52 3.38 ;
      RECT 16.07 0.44 16.36 3.34 ;
      RECT 24.165 0.44 24.455 3.34 ;
      RECT 29.885 0.44 30.175 3.34 ;
      RECT 40.805 0.44 41.095 3.34 ;
      RECT 16.36 0.44 23.985 0.6 ;
      RECT 16.54 0.78 24.165 0.94 ;
      RECT 16.36 1.12 23.985 1.28 ;
      RECT 16.54 1.46 24.165 1.62 ;
      RECT 16.36 1.8 23.985 1.96 ;
      RECT 16.54 2.14 24.165 2.3 ;
      RECT 16.36 2.48 23.985 2.64 ;
      RECT 16.54 2.82 24.165 2.98 ;
      RECT 16.36 3.16 23.985 3.32 ;
      RECT 24.455 0.44 29.705 0.6 ;
      RECT 24.635 0.78 29.885 0.94 ;
      RECT 24.455 1.12 29.705 1.28 ;
      RECT 24.635 1.46 29.885 1.62 ;
      RECT 24.455 1.8 29.705 1.96 ;
      RECT 24.635 2.14 29.885 2.3 ;
      RECT 24.455 2.48 29.705 2.64 ;
      RECT 24.635 2.82 29.885 2.98 ;
      RECT 24.455 3.16 29.705 3.32 ;
      RECT 30.175 0.44 40.625 0.6 ;
      RECT 30.355 0.78 40.805 0.94 ;
      RECT 30.175 1.12 40.625 1.28 ;
      RECT 30.355 1.46 40.805 1.62 ;
      RECT 30.175 1.8 40.625 1.96 ;
      RECT 30.355 2.14 40.805 2.3 ;
      RECT 30.175 2.48 40.625 2.64 ;
      RECT 30.355 2.82 40.805 2.98 ;
      RECT 30.175 3.16 40.625 3.32 ;
      RECT 16.07 4.22 16.36 7.12 ;
      RECT 24.165 4.22 24.455 7.12 ;
      RECT 16.36 4.22 23.985 4.38 ;
      RECT 16.54 4.56 24.165 4.72 ;
      RECT 16.36 4.9 23.985 5.06 ;
      RECT 16.54 5.24 24.165 5.4 ;
      RECT 16.36 5.58 23.985 5.74 ;
      RECT 16.54 5.92 24.165 6.08 ;
      RECT 16.36 6.26 23.985 6.42 ;
      RECT 16.54 6.6 24.165 6.76 ;
      RECT 16.36 6.94 23.985 7.1 ;
      RECT 24.695 4.22 24.985 7.12 ;
      RECT 30.415 4.22 30.705 7.12 ;
      RECT 41.335 4.22 41.625 7.12 ;
      RECT 24.985 4.22 30.235 4.38 ;
      RECT 25.165 4.56 30.415 4.72 ;
      RECT 24.985 4.9 30.235 5.06 ;
      RECT 25.165 5.24 30.415 5.4 ;
      RECT 24.985 5.58 30.235 5.74 ;
      RECT 25.165 5.92 30.415 6.08 ;
      RECT 24.985 6.26 30.235 6.42 ;
      RECT 25.165 6.6 30.415 6.76 ;
      RECT 24.985 6.94 30.235 7.1 ;
      RECT 30.705 4.22 41.155 4.38 ;
      RECT 30.885 4.56 41.335 4.72 ;
      RECT 30.705 4.9 41.155 5.06 ;
      RECT 30.885 5.24 41.335 5.4 ;
      RECT 30.705 5.58 41.155 5.74 ;
      RECT 30.885 5.92 41.335 6.08 ;
      RECT 30.705 6.26 41.155 6.42 ;
      RECT 30.885 6.6 41.335 6.76 ;
      RECT 30.705 6.94 41.155 7.1 ;
      RECT 3.13 1.42 4.58 1.58 ;
      RECT 3.13 5.98 4.58 6.14 ;
      RECT 4.93 3.12 5.6 3.28 ;
      RECT 4.93 4.28 6.42 4.44 ;
      RECT 4.905 1.42 5.115 1.71 ;
      RECT 14.36 2.815 14.52 3.38 ;
      RECT 14.335 2.815 14.545 3.105 ;
      RECT 4.905 5.8 5.115 6.09 ;
      RECT 13.14 4.18 13.3 4.745 ;
      RECT 13.115 4.455 13.325 4.745 ;
      RECT 1.675 1.81 1.885 2.24 ;
      RECT 4.395 1.4 4.605 1.83 ;
      RECT 4.395 6.14 4.605 6.57 ;
      RECT 1.165 6.55 1.375 6.98 ;
    LAYER Metal2 ;
      RECT 0.66 2.74 0.86 3.03 ;
      RECT 0.66 5.62 0.86 5.91 ;
      RECT 0.66 2.785 0.86 5.865 ;
      RECT 0.66 5.665 0.86 5.865 ;
      RECT 16.07 0.44 16.36 3.34 ;
      RECT 24.165 0.44 24.455 3.34 ;
      RECT 29.885 0.44 30.175 3.34 ;
      RECT 40.805 0.44 41.095 3.34 ;
      RECT 16.36 0.44 23.955 0.64 ;
      RECT 16.57 0.85 24.165 1.05 ;
      RECT 16.36 1.26 23.955 1.46 ;
      RECT 16.57 1.67 24.165 1.87 ;
      RECT 16.36 2.08 23.955 2.28 ;
      RECT 16.57 2.49 24.165 2.69 ;
      RECT 16.36 2.9 23.955 3.1 ;
      RECT 24.455 0.44 29.675 0.64 ;
      RECT 24.665 0.85 29.885 1.05 ;
      RECT 24.455 1.26 29.675 1.46 ;
      RECT 24.665 1.67 29.885 1.87 ;
      RECT 24.455 2.08 29.675 2.28 ;
      RECT 24.665 2.49 29.885 2.69 ;
      RECT 24.455 2.9 29.675 3.1 ;
      RECT 30.175 0.44 40.595 0.64 ;
      RECT 30.385 0.85 40.805 1.05 ;
      RECT 30.175 1.26 40.595 1.46 ;
      RECT 30.385 1.67 40.805 1.87 ;
      RECT 30.175 2.08 40.595 2.28 ;
      RECT 30.385 2.49 40.805 2.69 ;
      RECT 30.175 2.9 40.595 3.1 ;
      RECT 16.07 4.22 16.36 7.12 ;
      RECT 24.165 4.22 24.455 7.12 ;
      RECT 16.36 4.22 23.955 4.42 ;
      RECT 16.57 4.63 24.165 4.83 ;
      RECT 16.36 5.04 23.955 5.24 ;
      RECT 16.57 5.45 24.165 5.65 ;
      RECT 16.36 5.86 23.955 6.06 ;
      RECT 16.57 6.27 24.165 6.47 ;
      RECT 16.36 6.68 23.955 6.88 ;
      RECT 24.695 4.22 24.985 7.12 ;
      RECT 30.415 4.22 30.705 7.12 ;
      RECT 41.335 4.22 41.625 7.12 ;
      RECT 24.985 4.22 30.205 4.42 ;
      RECT 25.195 4.63 30.415 4.83 ;
      RECT 24.985 5.04 30.205 5.24 ;
      RECT 25.195 5.45 30.415 5.65 ;
      RECT 24.985 5.86 30.205 6.06 ;
      RECT 25.195 6.27 30.415 6.47 ;
      RECT 24.985 6.68 30.205 6.88 ;
      RECT 30.705 4.22 41.125 4.42 ;
      RECT 30.915 4.63 41.335 4.83 ;
      RECT 30.705 5.04 41.125 5.24 ;
      RECT 30.915 5.45 41.335 5.65 ;
      RECT 30.705 5.86 41.125 6.06 ;
      RECT 30.915 6.27 41.335 6.47 ;
      RECT 30.705 6.68 41.125 6.88 ;
      RECT 4.91 1.42 5.11 1.71 ;
      RECT 4.91 1.105 5.11 1.665 ;
      RECT 4.91 1.105 14.54 1.305 ;
      RECT 8.075 0.965 8.275 1.305 ;
      RECT 8.075 0.92 8.275 1.21 ;
      RECT 10.625 1.105 10.825 2.665 ;
      RECT 10.625 2.42 10.825 2.71 ;
      RECT 6.93 1.105 7.13 4.895 ;
      RECT 6.93 4.65 7.13 4.94 ;
      RECT 11.9 1.105 12.1 4.895 ;
      RECT 11.9 4.65 12.1 4.94 ;
      RECT 14.34 1.105 14.54 3.205 ;
      RECT 14.34 2.815 14.54 3.105 ;
      RECT 4.91 5.8 5.11 6.09 ;
      RECT 4.91 5.845 13.32 6.045 ;
      RECT 6.11 2.665 6.31 6.045 ;
      RECT 6.11 2.62 6.31 2.91 ;
      RECT 13.12 2.665 13.32 6.045 ;
      RECT 13.12 2.62 13.32 2.91 ;
      RECT 13.12 4.455 13.32 4.745 ;
      RECT 0.66 2.335 0.86 2.985 ;
      RECT 0.615 2.335 0.905 2.535 ;
      RECT 1.68 1.665 1.88 2.385 ;
      RECT 4.4 1.255 4.6 1.975 ;
      RECT 14.295 1.105 14.585 1.305 ;
      RECT 0.615 5.025 0.905 5.225 ;
      RECT 11.9 4.695 12.1 5.635 ;
      RECT 11.855 5.435 12.145 5.635 ;
      RECT 13.075 5.845 13.365 6.045 ;
      RECT 4.4 5.995 4.6 6.715 ;
      RECT 1.17 6.405 1.37 7.125 ;
    LAYER Metal3 ;
      RECT 0.4 2.335 1.12 2.535 ;
      RECT 0.66 2.335 16.315 2.535 ;
      RECT 16.07 2.335 16.36 2.535 ;
      RECT 1.42 1.925 2.14 2.125 ;
      RECT 1.68 1.925 41.05 2.125 ;
      RECT 40.805 1.925 41.095 2.125 ;
      RECT 4.14 1.515 4.86 1.715 ;
      RECT 4.4 1.515 30.13 1.715 ;
      RECT 29.885 1.515 30.175 1.715 ;
      RECT 14.08 1.105 14.8 1.305 ;
      RECT 14.34 1.105 24.41 1.305 ;
      RECT 24.165 1.105 24.455 1.305 ;
      RECT 0.4 5.025 1.12 5.225 ;
      RECT 0.66 5.025 16.315 5.225 ;
      RECT 16.07 5.025 16.36 5.225 ;
      RECT 11.64 5.435 12.36 5.635 ;
      RECT 11.9 5.435 24.41 5.635 ;
      RECT 24.165 5.435 24.455 5.635 ;
      RECT 12.86 5.845 13.58 6.045 ;
      RECT 13.12 5.845 24.94 6.045 ;
      RECT 24.695 5.845 24.985 6.045 ;
      RECT 4.14 6.255 4.86 6.455 ;
      RECT 4.4 6.255 30.66 6.455 ;
      RECT 30.415 6.255 30.705 6.455 ;
      RECT 0.91 6.665 1.63 6.865 ;
      RECT 1.17 6.665 41.58 6.865 ;
      RECT 41.335 6.665 41.625 6.865 ;
  END
END MOLT_LSCI_X1
END LIBRARY
