# MOLT_TAPH: written by molt/views/lef.py from the taph topology
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MOLT_TAPH
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN MOLT_TAPH 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 3.35 3.49 3.7 ;
        RECT 3.23 3.86 3.49 4.21 ;
        RECT 3.23 3.35 3.49 3.78 ;
        RECT 3.23 3.78 3.49 4.21 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.38 1.21 4.34 1.37 ;
        RECT 2.38 6.19 4.34 6.35 ;
        RECT 2.49 1.84 2.65 3.12 ;
        RECT 4.07 1.84 4.23 3.12 ;
        RECT 2.49 4.44 2.65 5.72 ;
        RECT 4.07 4.44 4.23 5.72 ;
        RECT 2.49 1.29 2.65 3.12 ;
        RECT 4.07 1.29 4.23 3.12 ;
        RECT 2.36 1.21 4.36 1.37 ;
        RECT 2.49 4.44 2.65 6.27 ;
        RECT 4.07 4.44 4.23 6.27 ;
        RECT 2.36 6.19 4.36 6.35 ;
        RECT 2.36 1.21 5.815 1.37 ;
        RECT 5.525 1.185 5.815 1.395 ;
        RECT 2.36 6.19 5.815 6.35 ;
        RECT 5.525 6.165 5.815 6.375 ;
      LAYER Metal2 ;
        RECT 5.45 0.46 5.89 7.1 ;
      LAYER Metal3 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDDH
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.83 0.46 1.27 7.1 ;
      LAYER Metal3 ;
        RECT 0 2.88 6.72 3.32 ;
        RECT 0 4.24 6.72 4.68 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0 7.34 6.72 7.78 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 5.575 1.195 5.765 1.385 ;
      RECT 5.575 6.175 5.765 6.365 ;
    LAYER Via2 ;
      RECT 0.955 3.005 1.145 3.195 ;
      RECT 0.955 4.365 1.145 4.555 ;
      RECT 5.575 3.685 5.765 3.875 ;
  END
END MOLT_TAPH
END LIBRARY
