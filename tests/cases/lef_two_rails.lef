SITE CoreSite
    CLASS CORE ;
    SIZE 0.48 BY 3.78 ;
END CoreSite
MACRO a
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 1.44 0.3 ;
    END
  END VSS
END a
