VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eghv_lsup_adapt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eghv_lsup_adapt_1 0 0 ;
  SIZE 16.8 BY 10.08 ;
  SYMMETRY X Y ;
  SITE eghvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.15 ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 2.02 2.72 3.44 ;
        RECT 2.56 3.28 10.88 3.44 ;
        RECT 3.93 3.21 4.23 3.51 ;
        RECT 3.93 4.05 4.23 4.35 ;
        RECT 3.93 4.89 4.23 5.19 ;
        RECT 3.93 5.73 4.23 6.03 ;
        RECT 3.93 6.57 4.23 6.87 ;
        RECT 3.93 6.87 4.23 6.99 ;
        RECT 3.93 6.99 4.23 7.29 ;
        RECT 4 4.96 4.16 5.96 ;
        RECT 4 6.64 4.16 7.22 ;
        RECT 6.81 1.95 7.11 2.25 ;
        RECT 6.88 2.02 7.04 3.44 ;
        RECT 8.73 1.95 9.03 2.25 ;
        RECT 8.8 2.02 8.96 3.44 ;
        RECT 9.69 1.95 9.99 2.25 ;
        RECT 9.76 2.02 9.92 3.44 ;
        RECT 10.65 1.95 10.95 2.25 ;
        RECT 10.72 2.02 10.88 3.44 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.815 ;
    PORT
      LAYER Metal1 ;
        RECT 11.2 6.64 11.36 7.22 ;
        RECT 11.2 6.64 12.32 6.8 ;
        RECT 11.2 7.14 11.36 8.01 ;
        RECT 12.09 3.21 12.39 3.51 ;
        RECT 12.09 4.05 12.39 4.35 ;
        RECT 12.09 5.73 12.39 6.03 ;
        RECT 12.09 6.57 12.39 6.87 ;
        RECT 12.16 0.775 12.32 2.1 ;
        RECT 12.16 2.02 12.32 3.44 ;
        RECT 12.16 4.12 12.32 5.96 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.115 16.8 1.405 ;
    END
  END VDDL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.15 5.73 0.15 6.03 ;
        RECT -0.08 5.88 0.08 10.3 ;
        RECT 0 9.86 16.8 10.3 ;
        RECT 1.6 7.38 1.76 10.08 ;
        RECT 8.32 7.38 8.48 10.08 ;
        RECT 10.24 7.41 10.4 10.08 ;
        RECT 16.65 5.73 16.95 6.03 ;
        RECT 16.72 5.88 16.88 10.3 ;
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
        RECT 0 -0.22 16.8 0.22 ;
        RECT 7.36 0 7.52 1.76 ;
        RECT 9.28 0 9.44 1.75 ;
        RECT 11.2 0 11.36 1.75 ;
        RECT 13.12 0 13.28 1.75 ;
        RECT 15.04 0 15.2 1.75 ;
        RECT 16.65 4.05 16.95 4.35 ;
        RECT 16.72 -0.22 16.88 4.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 4.05 0.87 4.35 ;
      RECT 0.57 5.73 0.87 6.03 ;
      RECT 0.64 7.06 1.28 7.22 ;
      RECT 0.64 7.14 0.8 7.64 ;
      RECT 1.05 6.99 1.35 7.29 ;
      RECT 1.12 3.7 1.28 7.22 ;
      RECT 1.12 3.7 2.72 3.86 ;
      RECT 1.35 1.07 1.65 3 ;
      RECT 1.35 1.07 3.93 1.405 ;
      RECT 1.53 4.05 1.83 4.35 ;
      RECT 1.53 5.73 1.83 6.03 ;
      RECT 2.01 2.7 2.31 3 ;
      RECT 2.01 4.05 2.31 4.35 ;
      RECT 2.01 6.99 2.31 7.29 ;
      RECT 2.08 1.07 2.24 2.11 ;
      RECT 2.08 4.54 2.24 7.22 ;
      RECT 2.08 4.54 11.84 4.7 ;
      RECT 2.49 4.05 2.79 4.35 ;
      RECT 2.49 4.89 2.79 5.19 ;
      RECT 2.56 3.7 2.72 4.28 ;
      RECT 2.56 4.96 2.72 7.22 ;
      RECT 2.56 7.14 2.72 8.01 ;
      RECT 2.97 2.79 3.27 3.09 ;
      RECT 2.97 3.63 3.27 3.93 ;
      RECT 2.97 5.73 3.27 6.03 ;
      RECT 2.97 6.99 3.27 7.29 ;
      RECT 3.04 1.85 3.2 2.18 ;
      RECT 3.04 2.02 3.2 3.02 ;
      RECT 3.04 3.7 15.68 3.86 ;
      RECT 3.04 6.22 3.2 7.22 ;
      RECT 3.04 6.22 16.16 6.38 ;
      RECT 3.45 4.05 3.75 4.35 ;
      RECT 3.45 5.73 3.75 6.03 ;
      RECT 3.52 7.39 3.68 8.33 ;
      RECT 3.63 1.07 3.93 3 ;
      RECT 4.41 4.05 4.71 4.35 ;
      RECT 4.41 5.73 4.71 6.03 ;
      RECT 4.41 6.57 4.71 6.87 ;
      RECT 4.48 4.54 4.64 5.96 ;
      RECT 4.48 6.64 4.64 7.22 ;
      RECT 4.48 7.14 4.64 8.33 ;
      RECT 4.89 4.05 5.19 4.35 ;
      RECT 4.89 5.73 5.19 6.03 ;
      RECT 5.13 0.69 5.43 0.99 ;
      RECT 5.13 2.37 5.43 2.67 ;
      RECT 5.37 4.05 5.67 4.35 ;
      RECT 5.37 5.73 5.67 6.03 ;
      RECT 5.44 6.22 5.6 7.22 ;
      RECT 5.44 7.14 5.6 8.33 ;
      RECT 5.85 4.05 6.15 4.35 ;
      RECT 5.85 4.89 6.15 5.19 ;
      RECT 5.85 5.73 6.15 6.03 ;
      RECT 5.85 6.57 6.15 6.87 ;
      RECT 5.85 6.87 6.15 6.99 ;
      RECT 5.85 6.99 6.15 7.29 ;
      RECT 5.92 3.7 6.08 4.28 ;
      RECT 5.92 4.96 6.08 5.96 ;
      RECT 5.92 6.64 6.08 7.22 ;
      RECT 6.33 2.79 6.63 3.09 ;
      RECT 6.33 3.63 6.63 3.93 ;
      RECT 6.33 5.73 6.63 6.03 ;
      RECT 6.4 1.5 6.56 2.1 ;
      RECT 6.4 2.02 6.56 3.02 ;
      RECT 6.4 7.39 6.56 8.33 ;
      RECT 6.81 4.05 7.11 4.35 ;
      RECT 6.81 5.73 7.11 6.03 ;
      RECT 6.81 6.57 7.11 6.87 ;
      RECT 6.81 6.87 7.11 6.99 ;
      RECT 6.81 6.99 7.11 7.29 ;
      RECT 6.88 4.54 7.04 5.96 ;
      RECT 6.88 6.64 7.04 7.22 ;
      RECT 7.29 4.05 7.59 4.35 ;
      RECT 7.29 5.73 7.59 6.03 ;
      RECT 7.36 6.64 7.52 7.22 ;
      RECT 7.36 6.64 8.96 6.8 ;
      RECT 7.36 7.14 7.52 8.01 ;
      RECT 7.77 4.05 8.07 4.35 ;
      RECT 7.77 6.15 8.07 6.45 ;
      RECT 7.77 6.99 8.07 7.29 ;
      RECT 8.25 2.79 8.55 3.09 ;
      RECT 8.25 4.05 8.55 4.35 ;
      RECT 8.25 5.73 8.55 6.03 ;
      RECT 8.32 0.81 8.48 2.1 ;
      RECT 8.32 2.02 8.48 3.02 ;
      RECT 8.32 4.12 8.48 4.7 ;
      RECT 8.73 4.05 9.03 4.35 ;
      RECT 8.73 5.73 9.03 6.03 ;
      RECT 8.73 6.99 9.03 7.29 ;
      RECT 8.8 6.64 8.96 7.22 ;
      RECT 8.8 7.06 9.44 7.22 ;
      RECT 9.21 4.05 9.51 4.35 ;
      RECT 9.21 5.73 9.51 6.03 ;
      RECT 9.28 7.14 9.44 7.64 ;
      RECT 9.69 4.05 9.99 4.35 ;
      RECT 9.69 5.73 9.99 6.03 ;
      RECT 10.17 2.79 10.47 3.09 ;
      RECT 10.17 4.05 10.47 4.35 ;
      RECT 10.17 5.73 10.47 6.03 ;
      RECT 10.24 0.81 10.4 2.1 ;
      RECT 10.24 2.02 10.4 3.02 ;
      RECT 10.24 4.12 10.4 4.7 ;
      RECT 10.65 4.05 10.95 4.35 ;
      RECT 10.65 5.73 10.95 6.03 ;
      RECT 10.65 6.57 10.95 6.87 ;
      RECT 10.65 6.87 10.95 6.99 ;
      RECT 10.65 6.99 10.95 7.29 ;
      RECT 10.72 4.54 10.88 5.96 ;
      RECT 10.72 6.64 10.88 7.22 ;
      RECT 11.13 4.05 11.43 4.35 ;
      RECT 11.13 5.73 11.43 6.03 ;
      RECT 11.61 1.95 11.91 2.25 ;
      RECT 11.61 3.21 11.91 3.51 ;
      RECT 11.61 4.05 11.91 4.35 ;
      RECT 11.61 5.73 11.91 6.03 ;
      RECT 11.68 2.02 11.84 3.44 ;
      RECT 11.68 4.12 11.84 4.7 ;
      RECT 12.57 4.05 12.87 4.35 ;
      RECT 12.57 5.73 12.87 6.03 ;
      RECT 13.05 4.05 13.35 4.35 ;
      RECT 13.05 5.73 13.35 6.03 ;
      RECT 13.53 1.95 13.83 2.25 ;
      RECT 13.53 4.05 13.83 4.35 ;
      RECT 13.53 5.73 13.83 6.03 ;
      RECT 13.6 2.02 13.76 3.86 ;
      RECT 14.01 3.21 14.31 3.51 ;
      RECT 14.01 4.05 14.31 4.35 ;
      RECT 14.08 0.81 14.24 2.1 ;
      RECT 14.08 2.02 14.24 3.44 ;
      RECT 14.08 4.12 14.24 6.38 ;
      RECT 14.49 1.95 14.79 2.25 ;
      RECT 14.49 4.05 14.79 4.35 ;
      RECT 14.49 5.73 14.79 6.03 ;
      RECT 14.56 2.02 14.72 3.86 ;
      RECT 14.97 4.05 15.27 4.35 ;
      RECT 14.97 5.73 15.27 6.03 ;
      RECT 15.45 1.95 15.75 2.25 ;
      RECT 15.45 4.05 15.75 4.35 ;
      RECT 15.45 5.73 15.75 6.03 ;
      RECT 15.52 2.02 15.68 3.86 ;
      RECT 16 0.81 16.16 2.1 ;
      RECT 16 2.02 16.16 6.38 ;
    LAYER Metal2 ;
      RECT 0 0.74 16.8 1.115 ;
      RECT 0 1.405 16.8 1.78 ;
      RECT 2.54 4.055 2.74 5.185 ;
      RECT 3.02 2.795 3.22 3.925 ;
      RECT 3.98 3.215 4.18 4.345 ;
      RECT 3.98 4.055 4.18 5.185 ;
      RECT 3.98 5.735 4.18 6.865 ;
      RECT 4.46 5.735 4.66 6.865 ;
      RECT 5.9 4.055 6.1 5.185 ;
      RECT 5.9 5.735 6.1 6.865 ;
      RECT 6.38 2.795 6.58 3.925 ;
      RECT 6.86 5.735 7.06 6.865 ;
      RECT 7.82 6.155 8.02 7.285 ;
      RECT 8.3 2.795 8.5 4.345 ;
      RECT 10.22 2.795 10.42 4.345 ;
      RECT 10.7 5.735 10.9 6.865 ;
      RECT 11.66 3.215 11.86 4.345 ;
      RECT 12.14 3.215 12.34 4.345 ;
      RECT 12.14 5.735 12.34 6.865 ;
      RECT 14.06 3.215 14.26 4.345 ;
  END
END eghv_lsup_adapt_1

END LIBRARY
