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
        RECT 3.54 2.47 3.8 2.82 ;
      LAYER Metal2 ;
        RECT 0.36 1.495 0.56 1.785 ;
        RECT 0.36 1.54 3.77 1.74 ;
        RECT 3.57 1.54 3.77 2.745 ;
        RECT 3.57 2.5 3.77 2.79 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.68 4.31 5.84 4.91 ;
        RECT 5.68 0.94 5.84 1.88 ;
        RECT 5.655 1.265 5.865 1.555 ;
        RECT 5.655 4.465 5.865 4.755 ;
        RECT 5.68 0.94 5.84 1.88 ;
      LAYER Metal2 ;
        RECT 5.66 1.265 5.86 1.555 ;
        RECT 5.66 4.465 5.86 4.755 ;
        RECT 5.66 1.31 5.86 4.71 ;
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
        RECT 4.8 4.31 4.96 4.91 ;
        RECT 4.8 5.54 4.96 5.8 ;
        RECT 6.19 4.18 6.35 5.8 ;
        RECT 4.8 4.31 4.96 5.8 ;
        RECT 4.775 4.245 4.985 4.675 ;
        RECT 6.165 4.245 6.375 4.675 ;
      LAYER Metal2 ;
        RECT 4.78 4.1 4.98 4.82 ;
        RECT 6.17 4.1 6.37 4.82 ;
        RECT 6.17 3.1 6.37 4.46 ;
        RECT 6.17 2.955 6.37 3.245 ;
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
        RECT 3.1 0.97 3.26 2.25 ;
        RECT 4.7 0.94 4.86 1.88 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
        RECT 3.1 -0.22 3.26 2.25 ;
        RECT 4.7 -0.22 4.86 1.88 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.55 1.05 1.15 ;
      RECT 0.89 2.15 1.05 3.09 ;
      RECT 0.89 0.55 1.05 3.09 ;
      RECT 2.56 0.4 2.82 0.75 ;
      RECT 2.12 0.97 2.28 2.25 ;
      RECT 4.08 0.97 4.24 2.25 ;
      RECT 4.31 5.01 4.57 5.36 ;
      RECT 3.92 5.54 4.08 5.8 ;
      RECT 5.19 5.98 5.45 6.33 ;
      RECT 5.68 5.54 5.84 5.8 ;
      RECT 5.14 0.4 5.4 0.75 ;
      RECT 0.89 0.4 2.82 0.75 ;
      RECT 2.095 1.96 2.305 2.25 ;
      RECT 5.68 5.54 5.84 6.655 ;
      RECT 5.655 6.51 5.865 6.8 ;
      RECT 3.92 4.18 4.08 6.33 ;
      RECT 3.92 5.98 5.45 6.33 ;
      RECT 3.895 4.18 4.105 4.47 ;
      RECT 4.055 1.465 4.265 1.755 ;
    LAYER Metal2 ;
      RECT 2.1 1.96 2.3 2.25 ;
      RECT 5.66 6.51 5.86 6.8 ;
      RECT 2.1 2.005 2.3 6.755 ;
      RECT 2.1 6.555 5.86 6.755 ;
      RECT 4.34 5.085 4.54 6.755 ;
      RECT 4.34 5.04 4.54 5.33 ;
      RECT 3.9 4.18 4.1 4.47 ;
      RECT 4.06 1.465 4.26 1.755 ;
      RECT 3.9 3.25 4.1 4.425 ;
      RECT 3.9 3.25 4.26 3.45 ;
      RECT 4.06 0.475 4.26 3.45 ;
      RECT 4.06 0.475 5.37 0.675 ;
      RECT 5.17 0.43 5.37 0.72 ;
  END
END MOLT_LSHV_X1
END LIBRARY
