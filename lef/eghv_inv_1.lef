VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eghv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eghv_inv_1 0 0 ;
  SIZE 2.4 BY 10.08 ;
  SYMMETRY X Y ;
  SITE eghvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 1.95 1.35 2.25 ;
        RECT 1.05 2.79 1.35 3.09 ;
        RECT 1.05 6.99 1.35 7.29 ;
        RECT 1.12 2.86 1.28 7.22 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.265 ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.44 0.8 7.22 ;
        RECT 0.64 2.44 1.76 2.6 ;
        RECT 0.64 7.14 0.8 9.17 ;
        RECT 1.6 0.91 1.76 2.1 ;
        RECT 1.6 2.02 1.76 2.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.15 5.73 0.15 6.03 ;
        RECT -0.08 5.88 0.08 10.3 ;
        RECT 0 9.86 2.4 10.3 ;
        RECT 1.6 7.55 1.76 10.08 ;
        RECT 2.25 5.73 2.55 6.03 ;
        RECT 2.32 5.88 2.48 10.3 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.15 4.05 0.15 4.35 ;
        RECT -0.08 -0.22 0.08 4.2 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.64 0 0.8 1.85 ;
        RECT 2.25 4.05 2.55 4.35 ;
        RECT 2.32 -0.22 2.48 4.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.53 4.05 1.83 4.35 ;
      RECT 1.53 5.73 1.83 6.03 ;
    LAYER Metal2 ;
      RECT 0 0.74 2.4 1.78 ;
      RECT 1.1 1.955 1.3 3.085 ;
  END
END eghv_inv_1

END LIBRARY
