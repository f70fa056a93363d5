# MOLT_LSCI_X1: written by molt/views/lef.py from the lsci topology
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MOLT_LSCI_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MOLT_LSCI_X1 0 0 ;
  SIZE 31.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.42 0.61 2.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.1 1.945 12.26 3.225 ;
        RECT 15.42 2.99 15.58 3.25 ;
        RECT 12.1 1.945 12.26 3.38 ;
        RECT 15.42 2.99 15.58 3.38 ;
        RECT 12.035 3.13 12.325 3.34 ;
        RECT 15.355 3.13 15.645 3.34 ;
        RECT 15.37 2.62 15.63 3.38 ;
      LAYER Metal2 ;
        RECT 12.08 3.135 15.6 3.335 ;
        RECT 12.035 3.135 12.325 3.335 ;
        RECT 15.355 3.135 15.645 3.335 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 2.565 0.44 3.165 ;
        RECT 1.31 2.6 1.47 3.2 ;
        RECT 2.35 2.6 2.51 3.2 ;
        RECT 3.38 2.325 3.54 3.265 ;
        RECT 2.89 4.36 3.05 4.96 ;
        RECT 3.92 4.36 4.08 4.96 ;
        RECT 0.28 2.565 0.44 3.78 ;
        RECT 1.31 2.6 1.47 3.78 ;
        RECT 2.35 2.6 2.51 3.78 ;
        RECT 3.38 2.325 3.54 3.78 ;
        RECT 2.89 3.78 3.05 4.96 ;
        RECT 3.92 3.78 4.08 4.96 ;
        RECT 8.33 1.73 8.49 1.99 ;
        RECT 8.24 5.62 8.4 5.88 ;
        RECT 8.33 1.73 8.49 3.78 ;
        RECT 8.24 3.78 8.4 5.88 ;
        RECT 6.295 3.63 6.555 3.93 ;
        RECT 14.91 2.99 15.07 3.25 ;
        RECT 15.45 4.18 15.61 4.44 ;
        RECT 14.345 2.865 14.505 3.805 ;
        RECT 14.91 2.99 15.07 3.78 ;
        RECT 15.45 3.78 15.61 4.44 ;
        RECT 14.345 2.865 14.505 3.78 ;
        RECT 0 3.56 31.2 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 11.575 1.805 11.735 2.065 ;
        RECT 12.1 4.855 12.26 5.115 ;
        RECT 11.525 1.21 11.785 1.37 ;
        RECT 12.14 5.68 12.74 5.84 ;
        RECT 11.575 1.16 11.735 2.065 ;
        RECT 12.1 4.855 12.26 5.89 ;
        RECT 11.575 1.805 11.735 3.38 ;
        RECT 11.55 3.09 11.76 3.38 ;
        RECT 12.505 5.615 12.715 5.905 ;
      LAYER Metal2 ;
        RECT 11.555 3.135 11.755 3.88 ;
        RECT 11.555 3.635 11.755 3.925 ;
        RECT 11.555 2.875 11.755 3.595 ;
        RECT 12.51 3.68 12.71 5.86 ;
        RECT 12.51 3.635 12.71 3.925 ;
        RECT 12.51 5.615 12.71 5.905 ;
      LAYER Metal3 ;
        RECT 0 3.56 31.2 4 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 0.62 0.44 0.88 ;
        RECT 1.31 0.6 1.47 0.86 ;
        RECT 2.35 0.6 2.51 0.86 ;
        RECT 3.38 0.585 3.54 1.185 ;
        RECT 2.89 6.7 3.05 6.96 ;
        RECT 3.92 6.7 4.08 6.96 ;
        RECT 0.28 0 0.44 0.88 ;
        RECT 1.31 0 1.47 0.86 ;
        RECT 2.35 0 2.51 0.86 ;
        RECT 3.38 0 3.54 1.185 ;
        RECT 2.89 6.7 3.05 7.56 ;
        RECT 3.92 6.7 4.08 7.56 ;
        RECT 0 -0.22 31.2 0.22 ;
        RECT 0 7.34 31.2 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 0.62 0.95 0.88 ;
      RECT 1.83 0.6 1.99 0.86 ;
      RECT 2.87 0.64 3.03 1.24 ;
      RECT 4.44 0.65 4.6 0.91 ;
      RECT 4.97 0.65 5.13 0.91 ;
      RECT 0.79 2.565 0.95 3.165 ;
      RECT 1.83 2.6 1.99 3.2 ;
      RECT 2.87 2.325 3.03 3.265 ;
      RECT 3.89 2.325 4.05 3.265 ;
      RECT 2.37 6.375 2.53 6.975 ;
      RECT 3.41 6.7 3.57 6.96 ;
      RECT 4.96 6.65 5.12 6.91 ;
      RECT 5.47 6.65 5.63 6.91 ;
      RECT 2.37 4.43 2.53 5.37 ;
      RECT 3.41 4.36 3.57 4.96 ;
      RECT 4.43 4.29 4.59 5.23 ;
      RECT 1.39 1.625 1.65 1.975 ;
      RECT 2.43 1.625 2.69 1.975 ;
      RECT 3.98 1.625 4.24 1.975 ;
      RECT 2.71 5.585 2.97 5.935 ;
      RECT 3.87 5.585 4.13 5.935 ;
      RECT 4.52 5.585 4.78 5.935 ;
      RECT 0.79 0.88 0.95 2.565 ;
      RECT 1.83 0.86 1.99 2.6 ;
      RECT 2.87 1.24 3.03 2.325 ;
      RECT 0.79 1.72 1.39 1.88 ;
      RECT 1.83 1.72 2.43 1.88 ;
      RECT 3.89 2.155 4.6 2.315 ;
      RECT 4.44 0.91 4.6 2.315 ;
      RECT 3.89 2.155 4.05 2.325 ;
      RECT 2.37 5.37 2.53 6.375 ;
      RECT 3.41 4.96 3.57 6.7 ;
      RECT 4.43 5.245 5.12 5.405 ;
      RECT 4.96 5.245 5.12 6.65 ;
      RECT 4.43 5.23 4.59 5.405 ;
      RECT 1.825 1.165 2.035 1.455 ;
      RECT 3.385 4.515 3.595 4.805 ;
      RECT 2.845 2.355 3.055 2.645 ;
      RECT 2.345 4.755 2.555 5.045 ;
      RECT 7.22 1.73 7.38 1.99 ;
      RECT 7.76 1.73 7.92 1.99 ;
      RECT 7.085 2.41 7.345 2.57 ;
      RECT 7.22 5.57 7.38 5.83 ;
      RECT 7.73 5.57 7.89 5.83 ;
      RECT 7.085 4.99 7.345 5.15 ;
      RECT 7.995 1.2 8.255 1.55 ;
      RECT 7.935 6.06 8.195 6.41 ;
      RECT 4.97 1.205 8.255 1.415 ;
      RECT 4.97 0.91 5.13 1.31 ;
      RECT 7.22 1.31 7.38 1.73 ;
      RECT 5.47 6.145 8.195 6.355 ;
      RECT 5.47 6.25 5.63 6.65 ;
      RECT 7.22 5.83 7.38 6.25 ;
      RECT 7.76 1.99 7.92 2.57 ;
      RECT 7.73 4.99 7.89 5.57 ;
      RECT 7.085 2.41 7.92 2.57 ;
      RECT 7.085 4.99 7.89 5.15 ;
      RECT 11.05 1.805 11.21 2.065 ;
      RECT 11.59 4.855 11.75 5.115 ;
      RECT 14.88 4.18 15.04 4.44 ;
      RECT 11.795 4.18 12.055 4.53 ;
      RECT 11.255 5.325 11.515 5.675 ;
      RECT 11.255 5.325 11.75 5.485 ;
      RECT 11.59 4.855 11.75 5.485 ;
      RECT 11.05 1.805 11.21 3.38 ;
      RECT 7.735 2.345 7.945 2.635 ;
      RECT 11.025 3.09 11.235 3.38 ;
      RECT 7.705 4.925 7.915 5.215 ;
      RECT 11.565 4.84 11.775 5.13 ;
      RECT 14.855 4.18 15.065 4.61 ;
      RECT 3.72 2.845 8.15 3.055 ;
      RECT 2.805 0.795 3.2 1.005 ;
      RECT 5.31 0.795 11.395 1.005 ;
      RECT 11.915 0.795 22.01 1.005 ;
      RECT 4.78 1.205 11.345 1.415 ;
      RECT 11.965 1.205 22.01 1.415 ;
      RECT 2.87 1.615 3.8 1.825 ;
      RECT 4.78 1.615 7.04 1.825 ;
      RECT 8.67 1.615 10.87 1.825 ;
      RECT 12.44 1.615 30.53 1.825 ;
      RECT 4.78 2.025 6.905 2.235 ;
      RECT 8.67 2.025 11.395 2.235 ;
      RECT 12.44 2.025 30.53 2.235 ;
      RECT 2.805 2.435 3.2 2.645 ;
      RECT 4.78 2.435 6.905 2.645 ;
      RECT 8.67 2.435 10.87 2.645 ;
      RECT 12.44 2.435 15.19 2.645 ;
      RECT 15.81 2.435 30.53 2.645 ;
      RECT 15.825 2.845 30.53 3.055 ;
      RECT 4.26 4.505 8.06 4.715 ;
      RECT 5.81 6.555 7.755 6.765 ;
      RECT 8.375 6.555 16.215 6.765 ;
      RECT 5.3 6.145 16.215 6.355 ;
      RECT 3.345 5.735 3.69 5.945 ;
      RECT 5.3 5.735 7.04 5.945 ;
      RECT 8.58 5.735 11.075 5.945 ;
      RECT 12.92 5.735 27.35 5.945 ;
      RECT 5.3 5.325 6.905 5.535 ;
      RECT 8.58 5.325 11.075 5.535 ;
      RECT 12.92 5.325 27.35 5.535 ;
      RECT 5.3 4.915 6.905 5.125 ;
      RECT 12.44 4.915 27.35 5.125 ;
      RECT 12.44 4.505 14.675 4.715 ;
      RECT 15.79 4.505 27.35 4.715 ;
    LAYER Via1 ;
      RECT 1.425 1.705 1.615 1.895 ;
      RECT 3.905 5.665 4.095 5.855 ;
      RECT 1.835 1.215 2.025 1.405 ;
      RECT 3.395 4.565 3.585 4.755 ;
      RECT 4.555 5.665 4.745 5.855 ;
      RECT 2.855 2.405 3.045 2.595 ;
      RECT 2.745 5.665 2.935 5.855 ;
      RECT 2.355 4.805 2.545 4.995 ;
      RECT 4.015 1.705 4.205 1.895 ;
      RECT 11.56 3.14 11.75 3.33 ;
      RECT 12.515 5.665 12.705 5.855 ;
      RECT 7.745 2.395 7.935 2.585 ;
      RECT 11.83 4.26 12.02 4.45 ;
      RECT 11.035 3.14 11.225 3.33 ;
      RECT 7.715 4.975 7.905 5.165 ;
      RECT 11.575 4.89 11.765 5.08 ;
      RECT 14.865 4.3 15.055 4.49 ;
      RECT 12.085 3.14 12.275 3.33 ;
      RECT 15.405 3.14 15.595 3.33 ;
      RECT 2.855 0.805 3.045 0.995 ;
      RECT 2.92 1.625 3.11 1.815 ;
      RECT 3.85 2.855 4.04 3.045 ;
      RECT 7.29 2.855 7.48 3.045 ;
      RECT 4.83 2.445 5.02 2.635 ;
      RECT 6.665 2.445 6.855 2.635 ;
      RECT 5.36 0.805 5.55 0.995 ;
      RECT 11.155 0.805 11.345 0.995 ;
      RECT 11.965 0.805 12.155 0.995 ;
      RECT 14.74 0.805 14.93 0.995 ;
      RECT 4.83 1.215 5.02 1.405 ;
      RECT 10.74 1.215 10.93 1.405 ;
      RECT 12.38 1.215 12.57 1.405 ;
      RECT 14.325 1.215 14.515 1.405 ;
      RECT 5.245 1.625 5.435 1.815 ;
      RECT 6.8 1.625 6.99 1.815 ;
      RECT 8.72 1.625 8.91 1.815 ;
      RECT 10.325 1.625 10.515 1.815 ;
      RECT 12.795 1.625 12.985 1.815 ;
      RECT 14.74 1.625 14.93 1.815 ;
      RECT 5.66 2.035 5.85 2.225 ;
      RECT 6.25 2.035 6.44 2.225 ;
      RECT 9.135 2.035 9.325 2.225 ;
      RECT 11.155 2.035 11.345 2.225 ;
      RECT 13.21 2.035 13.4 2.225 ;
      RECT 14.325 2.035 14.515 2.225 ;
      RECT 8.72 2.445 8.91 2.635 ;
      RECT 10.63 2.445 10.82 2.635 ;
      RECT 12.49 2.445 12.68 2.635 ;
      RECT 14.74 2.445 14.93 2.635 ;
      RECT 16.07 0.805 16.26 0.995 ;
      RECT 21.56 0.805 21.75 0.995 ;
      RECT 16.485 1.215 16.675 1.405 ;
      RECT 21.145 1.215 21.335 1.405 ;
      RECT 16.07 1.625 16.26 1.815 ;
      RECT 30.29 1.625 30.48 1.815 ;
      RECT 16.485 2.035 16.675 2.225 ;
      RECT 29.875 2.035 30.065 2.225 ;
      RECT 16.07 2.445 16.26 2.635 ;
      RECT 29.46 2.445 29.65 2.635 ;
      RECT 16.485 2.855 16.675 3.045 ;
      RECT 30.29 2.855 30.48 3.045 ;
      RECT 3.395 5.745 3.585 5.935 ;
      RECT 4.31 4.515 4.5 4.705 ;
      RECT 7.26 4.515 7.45 4.705 ;
      RECT 5.35 4.925 5.54 5.115 ;
      RECT 6.665 4.925 6.855 5.115 ;
      RECT 5.86 6.565 6.05 6.755 ;
      RECT 7.515 6.565 7.705 6.755 ;
      RECT 8.425 6.565 8.615 6.755 ;
      RECT 11.12 6.565 11.31 6.755 ;
      RECT 5.35 6.155 5.54 6.345 ;
      RECT 10.705 6.155 10.895 6.345 ;
      RECT 5.765 5.745 5.955 5.935 ;
      RECT 6.8 5.745 6.99 5.935 ;
      RECT 8.63 5.745 8.82 5.935 ;
      RECT 10.29 5.745 10.48 5.935 ;
      RECT 6.18 5.335 6.37 5.525 ;
      RECT 9.045 5.335 9.235 5.525 ;
      RECT 10.835 5.335 11.025 5.525 ;
      RECT 12.97 4.925 13.16 5.115 ;
      RECT 14.41 4.925 14.6 5.115 ;
      RECT 16.07 4.925 16.26 5.115 ;
      RECT 26.9 4.925 27.09 5.115 ;
      RECT 13.385 4.515 13.575 4.705 ;
      RECT 13.995 4.515 14.185 4.705 ;
      RECT 12.97 5.745 13.16 5.935 ;
      RECT 14.41 5.745 14.6 5.935 ;
      RECT 16.07 5.745 16.26 5.935 ;
      RECT 27.11 5.745 27.3 5.935 ;
      RECT 13.385 5.335 13.575 5.525 ;
      RECT 13.995 5.335 14.185 5.525 ;
      RECT 16.485 5.335 16.675 5.525 ;
      RECT 26.485 5.335 26.675 5.525 ;
      RECT 16.485 4.515 16.675 4.705 ;
      RECT 26.485 4.515 26.675 4.705 ;
    LAYER Metal2 ;
      RECT 1.42 1.7 1.62 5.53 ;
      RECT 3.9 5.33 4.1 5.86 ;
      RECT 1.42 5.285 1.62 5.575 ;
      RECT 3.9 5.285 4.1 5.575 ;
      RECT 1.42 1.655 1.62 1.945 ;
      RECT 3.9 5.4 4.1 6.12 ;
      RECT 1.83 0.95 2.03 1.67 ;
      RECT 3.39 1.21 3.59 7.27 ;
      RECT 3.39 1.165 3.59 1.455 ;
      RECT 3.39 4.515 3.59 4.805 ;
      RECT 2.85 0.7 3.05 6.35 ;
      RECT 4.55 5.66 4.75 6.35 ;
      RECT 2.85 6.105 3.05 6.395 ;
      RECT 4.55 6.105 4.75 6.395 ;
      RECT 4.55 5.4 4.75 6.12 ;
      RECT 2.85 2.355 3.05 2.645 ;
      RECT 2.74 6.15 3.05 6.35 ;
      RECT 2.74 5.66 2.94 6.35 ;
      RECT 2.74 5.4 2.94 6.12 ;
      RECT 2.35 0.39 2.55 5 ;
      RECT 4.01 0.39 4.21 1.9 ;
      RECT 2.35 0.345 2.55 0.635 ;
      RECT 4.01 0.345 4.21 0.635 ;
      RECT 2.35 4.755 2.55 5.045 ;
      RECT 4.01 1.655 4.21 1.945 ;
      RECT 7.74 2.39 7.94 4.455 ;
      RECT 7.74 4.255 12.025 4.455 ;
      RECT 7.74 2.345 7.94 2.635 ;
      RECT 11.78 4.255 12.07 4.455 ;
      RECT 11.03 3.135 11.23 4.455 ;
      RECT 11.03 3.09 11.23 3.38 ;
      RECT 7.71 4.875 7.91 5.17 ;
      RECT 7.71 4.875 11.77 5.075 ;
      RECT 11.57 4.875 11.77 6.555 ;
      RECT 11.57 6.355 15.06 6.555 ;
      RECT 14.86 4.295 15.06 6.555 ;
      RECT 7.71 4.71 7.91 5.43 ;
      RECT 11.57 4.84 11.77 5.13 ;
      RECT 14.86 4.25 15.06 4.54 ;
      RECT 22.01 0.39 22.3 1.41 ;
      RECT 30.53 2.03 30.82 3.05 ;
      RECT 3.8 2.85 7.53 3.05 ;
      RECT 4.42 0.39 14.98 0.59 ;
      RECT 16.02 0.39 22.01 0.59 ;
      RECT 2.805 0.8 3.18 1 ;
      RECT 4.42 0.8 14.98 1 ;
      RECT 16.02 0.8 21.8 1 ;
      RECT 4.42 1.21 14.98 1.41 ;
      RECT 16.02 1.21 22.01 1.41 ;
      RECT 2.805 1.62 3.18 1.82 ;
      RECT 4.42 1.62 14.98 1.82 ;
      RECT 16.02 1.62 30.53 1.82 ;
      RECT 4.42 2.03 7.53 2.23 ;
      RECT 8.15 2.03 14.98 2.23 ;
      RECT 16.02 2.03 30.53 2.23 ;
      RECT 2.805 2.44 3.18 2.64 ;
      RECT 3.8 2.44 7.53 2.64 ;
      RECT 8.15 2.44 14.98 2.64 ;
      RECT 16.02 2.44 30.32 2.64 ;
      RECT 16.02 2.85 30.53 3.05 ;
      RECT 2.805 3.26 3.18 3.46 ;
      RECT 16.215 6.15 16.505 7.17 ;
      RECT 27.35 4.51 27.64 5.53 ;
      RECT 3.845 4.51 7.5 4.71 ;
      RECT 3.845 6.97 14.98 7.17 ;
      RECT 3.345 6.56 4.34 6.76 ;
      RECT 4.96 6.56 11.36 6.76 ;
      RECT 4.96 6.15 11.36 6.35 ;
      RECT 3.345 5.74 3.69 5.94 ;
      RECT 4.96 5.74 11.36 5.94 ;
      RECT 12.92 5.74 14.65 5.94 ;
      RECT 16.02 5.74 27.35 5.94 ;
      RECT 4.96 5.33 7.5 5.53 ;
      RECT 8.12 5.33 12.3 5.53 ;
      RECT 12.92 5.33 14.98 5.53 ;
      RECT 16.02 5.33 27.35 5.53 ;
      RECT 3.345 4.92 3.69 5.12 ;
      RECT 4.31 4.92 7.5 5.12 ;
      RECT 12.92 4.92 14.65 5.12 ;
      RECT 16.02 4.92 27.14 5.12 ;
      RECT 12.92 4.51 14.98 4.71 ;
      RECT 16.02 4.51 27.35 4.71 ;
      RECT 3.345 4.1 7.53 4.3 ;
    LAYER Via2 ;
      RECT 1.425 5.335 1.615 5.525 ;
      RECT 3.905 5.335 4.095 5.525 ;
      RECT 1.835 1.215 2.025 1.405 ;
      RECT 3.395 1.215 3.585 1.405 ;
      RECT 2.855 6.155 3.045 6.345 ;
      RECT 4.555 6.155 4.745 6.345 ;
      RECT 2.355 0.395 2.545 0.585 ;
      RECT 4.015 0.395 4.205 0.585 ;
      RECT 11.56 3.685 11.75 3.875 ;
      RECT 12.515 3.685 12.705 3.875 ;
      RECT 2.855 0.805 3.045 0.995 ;
      RECT 4.47 0.805 4.66 0.995 ;
      RECT 14.74 0.805 14.93 0.995 ;
      RECT 16.07 0.805 16.26 0.995 ;
      RECT 21.56 0.805 21.75 0.995 ;
      RECT 2.855 1.625 3.045 1.815 ;
      RECT 4.47 1.625 4.66 1.815 ;
      RECT 14.74 1.625 14.93 1.815 ;
      RECT 16.07 1.625 16.26 1.815 ;
      RECT 30.29 1.625 30.48 1.815 ;
      RECT 2.855 2.445 3.045 2.635 ;
      RECT 3.85 2.445 4.04 2.635 ;
      RECT 7.29 2.445 7.48 2.635 ;
      RECT 8.2 2.445 8.39 2.635 ;
      RECT 14.74 2.445 14.93 2.635 ;
      RECT 16.07 2.445 16.26 2.635 ;
      RECT 30.08 2.445 30.27 2.635 ;
      RECT 4.885 2.035 5.075 2.225 ;
      RECT 6.875 2.035 7.065 2.225 ;
      RECT 8.615 2.035 8.805 2.225 ;
      RECT 14.325 2.035 14.515 2.225 ;
      RECT 16.485 2.035 16.675 2.225 ;
      RECT 29.665 2.035 29.855 2.225 ;
      RECT 4.885 1.215 5.075 1.405 ;
      RECT 14.325 1.215 14.515 1.405 ;
      RECT 16.485 1.215 16.675 1.405 ;
      RECT 21.145 1.215 21.335 1.405 ;
      RECT 4.885 0.395 5.075 0.585 ;
      RECT 14.325 0.395 14.515 0.585 ;
      RECT 16.485 0.395 16.675 0.585 ;
      RECT 21.145 0.395 21.335 0.585 ;
      RECT 22.06 0.44 22.25 0.63 ;
      RECT 22.06 0.85 22.25 1.04 ;
      RECT 30.58 2.08 30.77 2.27 ;
      RECT 3.395 6.565 3.585 6.755 ;
      RECT 4.1 6.565 4.29 6.755 ;
      RECT 5.01 6.565 5.2 6.755 ;
      RECT 11.12 6.565 11.31 6.755 ;
      RECT 3.395 5.745 3.585 5.935 ;
      RECT 5.01 5.745 5.2 5.935 ;
      RECT 11.12 5.745 11.31 5.935 ;
      RECT 12.97 5.745 13.16 5.935 ;
      RECT 14.41 5.745 14.6 5.935 ;
      RECT 16.07 5.745 16.26 5.935 ;
      RECT 27.11 5.745 27.3 5.935 ;
      RECT 3.395 4.925 3.585 5.115 ;
      RECT 4.36 4.925 4.55 5.115 ;
      RECT 7.26 4.925 7.45 5.115 ;
      RECT 12.97 4.925 13.16 5.115 ;
      RECT 14.41 4.925 14.6 5.115 ;
      RECT 16.07 4.925 16.26 5.115 ;
      RECT 26.9 4.925 27.09 5.115 ;
      RECT 4.515 6.975 4.705 7.165 ;
      RECT 14.74 6.975 14.93 7.165 ;
      RECT 5.425 5.335 5.615 5.525 ;
      RECT 6.845 5.335 7.035 5.525 ;
      RECT 8.17 5.335 8.36 5.525 ;
      RECT 12.06 5.335 12.25 5.525 ;
      RECT 13.385 5.335 13.575 5.525 ;
      RECT 13.995 5.335 14.185 5.525 ;
      RECT 16.485 5.335 16.675 5.525 ;
      RECT 26.485 5.335 26.675 5.525 ;
      RECT 5.425 6.155 5.615 6.345 ;
      RECT 10.705 6.155 10.895 6.345 ;
      RECT 16.265 6.2 16.455 6.39 ;
      RECT 16.265 6.61 16.455 6.8 ;
      RECT 27.4 4.97 27.59 5.16 ;
    LAYER Metal3 ;
      RECT 1.42 5.33 4.1 5.53 ;
      RECT 1.375 5.33 1.665 5.53 ;
      RECT 3.855 5.33 4.145 5.53 ;
      RECT 1.785 1.21 2.075 1.41 ;
      RECT 1.83 1.21 3.59 1.41 ;
      RECT 3.345 1.21 3.635 1.41 ;
      RECT 2.85 6.15 4.75 6.35 ;
      RECT 2.805 6.15 3.095 6.35 ;
      RECT 4.505 6.15 4.795 6.35 ;
      RECT 2.35 0.39 4.21 0.59 ;
      RECT 2.305 0.39 2.595 0.59 ;
      RECT 3.965 0.39 4.255 0.59 ;
      RECT 22.01 0.39 22.3 1.41 ;
      RECT 30.53 2.03 30.82 2.64 ;
      RECT 4.465 0.39 22.01 0.59 ;
      RECT 2.805 0.8 21.8 1 ;
      RECT 3.845 1.21 22.01 1.41 ;
      RECT 2.805 1.62 30.53 1.82 ;
      RECT 3.305 2.03 30.53 2.23 ;
      RECT 2.805 2.44 30.32 2.64 ;
      RECT 16.215 6.15 16.505 7.17 ;
      RECT 27.35 4.92 27.64 5.53 ;
      RECT 3.845 6.97 16.215 7.17 ;
      RECT 3.345 6.56 16.005 6.76 ;
      RECT 5.005 6.15 16.215 6.35 ;
      RECT 3.345 5.74 27.35 5.94 ;
      RECT 4.355 5.33 27.35 5.53 ;
      RECT 3.345 4.92 27.14 5.12 ;
  END
END MOLT_LSCI_X1
END LIBRARY
