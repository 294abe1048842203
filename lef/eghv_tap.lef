VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eghv_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN eghv_tap 0 0 ;
  SIZE 0.48 BY 10.08 ;
  SYMMETRY X Y ;
  SITE eghvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 5.75 0.08 10.3 ;
        RECT 0 9.86 0.48 10.3 ;
        RECT 0.4 5.75 0.56 10.3 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 -0.22 0.08 4.33 ;
        RECT 0 -0.22 0.48 0.22 ;
        RECT 0.4 -0.22 0.56 4.33 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0.74 0.48 1.78 ;
  END
END eghv_tap

END LIBRARY
