VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eghv_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eghv_dlhq_1 0 0 ;
  SIZE 19.68 BY 10.08 ;
  SYMMETRY X Y ;
  SITE eghvSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 9.21 1.95 9.51 2.25 ;
        RECT 9.21 4.05 9.51 4.35 ;
        RECT 9.21 5.31 9.51 5.61 ;
        RECT 9.21 6.99 9.51 7.29 ;
        RECT 9.28 5.38 9.44 7.22 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 1.95 6.63 2.25 ;
        RECT 6.33 2.25 6.63 2.37 ;
        RECT 6.33 2.37 6.63 2.67 ;
        RECT 6.33 4.05 6.63 4.35 ;
        RECT 6.33 5.73 6.63 6.03 ;
        RECT 6.33 6.57 6.63 6.87 ;
        RECT 6.33 6.87 6.63 6.99 ;
        RECT 6.33 6.99 6.63 7.29 ;
        RECT 6.4 2.02 6.56 2.6 ;
        RECT 6.4 2.44 13.28 2.6 ;
        RECT 6.4 6.64 6.56 7.22 ;
        RECT 13.05 1.95 13.35 2.25 ;
        RECT 13.05 2.25 13.35 2.37 ;
        RECT 13.05 2.37 13.35 2.67 ;
        RECT 13.05 4.05 13.35 4.35 ;
        RECT 13.05 5.73 13.35 6.03 ;
        RECT 13.05 6.57 13.35 6.87 ;
        RECT 13.05 6.87 13.35 6.99 ;
        RECT 13.05 6.99 13.35 7.29 ;
        RECT 13.12 2.02 13.28 2.6 ;
        RECT 13.12 6.64 13.28 7.22 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.265 ;
    PORT
      LAYER Metal1 ;
        RECT 10.65 1.95 10.95 2.25 ;
        RECT 10.65 4.05 10.95 4.35 ;
        RECT 10.65 5.31 10.95 5.61 ;
        RECT 10.72 0.91 10.88 2.1 ;
        RECT 10.72 5.38 10.88 7.22 ;
        RECT 10.72 7.14 10.88 9.17 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.15 5.73 0.15 6.03 ;
        RECT -0.08 5.88 0.08 10.3 ;
        RECT 0 9.86 19.68 10.3 ;
        RECT 1.6 7.38 1.76 10.08 ;
        RECT 6.88 7.39 7.04 10.08 ;
        RECT 9.76 7.55 9.92 10.08 ;
        RECT 12.64 7.39 12.8 10.08 ;
        RECT 17.92 7.38 18.08 10.08 ;
        RECT 19.53 5.73 19.83 6.03 ;
        RECT 19.6 5.88 19.76 10.3 ;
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
        RECT 0 -0.22 19.68 0.22 ;
        RECT 1.6 0 1.76 1.86 ;
        RECT 6.88 0 7.04 1.76 ;
        RECT 9.76 0 9.92 1.85 ;
        RECT 12.64 0 12.8 1.76 ;
        RECT 17.92 0 18.08 1.86 ;
        RECT 19.53 4.05 19.83 4.35 ;
        RECT 19.6 -0.22 19.76 4.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 1.6 0.8 2.1 ;
      RECT 0.64 2.02 0.8 7.22 ;
      RECT 0.64 3.7 17.6 3.86 ;
      RECT 0.64 7.14 0.8 7.64 ;
      RECT 1.05 1.95 1.35 2.25 ;
      RECT 1.05 3.21 1.35 3.51 ;
      RECT 1.05 4.05 1.35 4.35 ;
      RECT 1.05 6.99 1.35 7.29 ;
      RECT 1.12 2.02 1.28 2.6 ;
      RECT 1.12 2.44 2.72 2.6 ;
      RECT 1.12 2.86 1.28 3.44 ;
      RECT 1.12 2.86 17.12 3.02 ;
      RECT 1.12 4.12 1.28 7.22 ;
      RECT 1.53 4.05 1.83 4.35 ;
      RECT 1.53 5.73 1.83 6.03 ;
      RECT 2.01 1.95 2.31 2.25 ;
      RECT 2.01 3.21 2.31 3.51 ;
      RECT 2.01 6.99 2.31 7.29 ;
      RECT 2.08 3.28 15.2 3.44 ;
      RECT 2.08 3.7 2.24 7.22 ;
      RECT 2.49 2.37 2.79 2.67 ;
      RECT 2.49 4.05 2.79 4.35 ;
      RECT 2.56 1.6 2.72 2.1 ;
      RECT 2.56 2.02 2.72 2.6 ;
      RECT 2.56 4.12 2.72 7.22 ;
      RECT 2.56 4.54 18.56 4.7 ;
      RECT 2.56 7.14 2.72 7.64 ;
      RECT 2.97 4.05 3.27 4.35 ;
      RECT 2.97 5.73 3.27 6.03 ;
      RECT 3.45 2.37 3.75 2.67 ;
      RECT 3.45 4.05 3.75 4.35 ;
      RECT 3.45 4.89 3.75 5.19 ;
      RECT 3.52 1.45 3.68 2.1 ;
      RECT 3.52 2.02 3.68 2.6 ;
      RECT 3.52 4.96 3.68 7.22 ;
      RECT 3.52 4.96 16.16 5.12 ;
      RECT 3.52 7.14 3.68 8.33 ;
      RECT 3.93 1.95 4.23 2.25 ;
      RECT 3.93 2.25 4.23 2.37 ;
      RECT 3.93 2.37 4.23 2.67 ;
      RECT 3.93 4.05 4.23 4.35 ;
      RECT 3.93 5.31 4.23 5.61 ;
      RECT 3.93 6.99 4.23 7.29 ;
      RECT 4 2.02 4.16 2.6 ;
      RECT 4 5.38 8 5.54 ;
      RECT 4 6.22 4.16 7.22 ;
      RECT 4 6.22 7.52 6.38 ;
      RECT 4.41 2.37 4.71 2.67 ;
      RECT 4.41 3.63 4.71 3.93 ;
      RECT 4.41 3.93 4.71 4.05 ;
      RECT 4.41 4.05 4.71 4.35 ;
      RECT 4.41 5.73 4.71 6.03 ;
      RECT 4.41 6.57 4.71 6.87 ;
      RECT 4.48 1.45 4.64 2.1 ;
      RECT 4.48 2.02 4.64 2.6 ;
      RECT 4.48 3.7 4.64 4.28 ;
      RECT 4.48 6.64 4.64 7.22 ;
      RECT 4.48 7.14 4.64 8.33 ;
      RECT 4.89 4.05 5.19 4.35 ;
      RECT 4.89 5.73 5.19 6.03 ;
      RECT 5.13 0.69 5.43 0.99 ;
      RECT 5.13 2.37 5.43 2.67 ;
      RECT 5.13 6.99 5.43 7.29 ;
      RECT 5.13 8.25 5.43 8.55 ;
      RECT 5.37 4.05 5.67 4.35 ;
      RECT 5.37 5.73 5.67 6.03 ;
      RECT 5.85 2.37 6.15 2.67 ;
      RECT 5.85 4.05 6.15 4.35 ;
      RECT 5.85 5.73 6.15 6.03 ;
      RECT 5.92 1.5 6.08 2.1 ;
      RECT 5.92 2.02 6.08 2.6 ;
      RECT 5.92 5.8 6.08 7.22 ;
      RECT 5.92 7.14 6.08 8.33 ;
      RECT 6.81 4.05 7.11 4.35 ;
      RECT 6.81 5.73 7.11 6.03 ;
      RECT 7.29 1.95 7.59 2.25 ;
      RECT 7.29 4.05 7.59 4.35 ;
      RECT 7.29 5.73 7.59 6.03 ;
      RECT 7.29 6.99 7.59 7.29 ;
      RECT 7.36 5.8 7.52 7.22 ;
      RECT 7.77 1.95 8.07 2.25 ;
      RECT 7.77 4.05 8.07 4.35 ;
      RECT 7.77 5.31 8.07 5.61 ;
      RECT 7.84 1.5 8 2.1 ;
      RECT 7.84 5.38 8 7.22 ;
      RECT 7.84 7.14 8 8.33 ;
      RECT 8.25 4.05 8.55 4.35 ;
      RECT 8.25 5.73 8.55 6.03 ;
      RECT 8.73 1.95 9.03 2.25 ;
      RECT 8.73 4.05 9.03 4.35 ;
      RECT 8.73 4.89 9.03 5.19 ;
      RECT 8.8 0.91 8.96 2.1 ;
      RECT 8.8 4.96 8.96 7.22 ;
      RECT 8.8 7.14 8.96 9.17 ;
      RECT 9.69 4.05 9.99 4.35 ;
      RECT 9.69 5.73 9.99 6.03 ;
      RECT 10.17 1.95 10.47 2.25 ;
      RECT 10.17 3.63 10.47 3.93 ;
      RECT 10.17 3.93 10.47 4.05 ;
      RECT 10.17 4.05 10.47 4.35 ;
      RECT 10.17 5.31 10.47 5.61 ;
      RECT 10.17 6.99 10.47 7.29 ;
      RECT 10.24 3.7 10.4 4.28 ;
      RECT 10.24 5.38 10.4 7.22 ;
      RECT 11.13 4.05 11.43 4.35 ;
      RECT 11.13 5.73 11.43 6.03 ;
      RECT 11.61 1.95 11.91 2.25 ;
      RECT 11.61 4.05 11.91 4.35 ;
      RECT 11.61 5.31 11.91 5.61 ;
      RECT 11.68 1.5 11.84 2.1 ;
      RECT 11.68 5.38 11.84 7.22 ;
      RECT 11.68 5.38 15.68 5.54 ;
      RECT 11.68 7.14 11.84 8.33 ;
      RECT 12.09 1.95 12.39 2.25 ;
      RECT 12.09 4.05 12.39 4.35 ;
      RECT 12.09 5.73 12.39 6.03 ;
      RECT 12.09 6.99 12.39 7.29 ;
      RECT 12.16 5.8 12.32 7.22 ;
      RECT 12.16 6.22 15.68 6.38 ;
      RECT 12.57 4.05 12.87 4.35 ;
      RECT 12.57 5.73 12.87 6.03 ;
      RECT 13.53 2.37 13.83 2.67 ;
      RECT 13.53 4.05 13.83 4.35 ;
      RECT 13.53 5.73 13.83 6.03 ;
      RECT 13.6 1.5 13.76 2.1 ;
      RECT 13.6 2.02 13.76 2.6 ;
      RECT 13.6 5.8 13.76 7.22 ;
      RECT 13.6 7.14 13.76 8.33 ;
      RECT 14.01 4.05 14.31 4.35 ;
      RECT 14.01 5.73 14.31 6.03 ;
      RECT 14.25 0.69 14.55 0.99 ;
      RECT 14.25 2.37 14.55 2.67 ;
      RECT 14.25 6.99 14.55 7.29 ;
      RECT 14.25 8.25 14.55 8.55 ;
      RECT 14.49 4.05 14.79 4.35 ;
      RECT 14.49 5.73 14.79 6.03 ;
      RECT 14.97 2.37 15.27 2.67 ;
      RECT 14.97 3.21 15.27 3.51 ;
      RECT 14.97 4.05 15.27 4.35 ;
      RECT 14.97 5.73 15.27 6.03 ;
      RECT 14.97 6.57 15.27 6.87 ;
      RECT 15.04 1.45 15.2 2.1 ;
      RECT 15.04 2.02 15.2 2.6 ;
      RECT 15.04 6.64 15.2 7.22 ;
      RECT 15.04 6.64 17.6 6.8 ;
      RECT 15.04 7.14 15.2 8.33 ;
      RECT 15.45 1.95 15.75 2.25 ;
      RECT 15.45 2.25 15.75 2.37 ;
      RECT 15.45 2.37 15.75 2.67 ;
      RECT 15.45 3.21 15.75 3.51 ;
      RECT 15.45 4.05 15.75 4.35 ;
      RECT 15.45 5.31 15.75 5.61 ;
      RECT 15.45 6.15 15.75 6.45 ;
      RECT 15.45 6.99 15.75 7.29 ;
      RECT 15.52 2.02 15.68 2.6 ;
      RECT 15.93 2.37 16.23 2.67 ;
      RECT 15.93 3.21 16.23 3.51 ;
      RECT 15.93 4.05 16.23 4.35 ;
      RECT 15.93 4.89 16.23 5.19 ;
      RECT 15.93 6.15 16.23 6.45 ;
      RECT 15.93 6.99 16.23 7.29 ;
      RECT 16 1.45 16.16 2.1 ;
      RECT 16 2.02 16.16 2.6 ;
      RECT 16 4.96 16.16 6.38 ;
      RECT 16 7.14 16.16 8.33 ;
      RECT 16.41 4.05 16.71 4.35 ;
      RECT 16.41 5.73 16.71 6.03 ;
      RECT 16.89 3.21 17.19 3.51 ;
      RECT 16.89 4.05 17.19 4.35 ;
      RECT 16.89 4.89 17.19 5.19 ;
      RECT 16.89 6.15 17.19 6.45 ;
      RECT 16.89 6.99 17.19 7.29 ;
      RECT 16.96 1.6 17.12 2.1 ;
      RECT 16.96 2.02 17.12 3.44 ;
      RECT 16.96 2.44 18.56 2.6 ;
      RECT 16.96 4.96 17.12 6.38 ;
      RECT 16.96 7.14 17.12 7.64 ;
      RECT 17.37 1.95 17.67 2.25 ;
      RECT 17.37 2.79 17.67 3.09 ;
      RECT 17.37 4.05 17.67 4.35 ;
      RECT 17.37 6.99 17.67 7.29 ;
      RECT 17.44 2.86 17.6 3.86 ;
      RECT 17.44 4.96 17.6 7.22 ;
      RECT 17.44 4.96 19.04 5.12 ;
      RECT 17.85 4.05 18.15 4.35 ;
      RECT 17.85 5.73 18.15 6.03 ;
      RECT 18.33 1.95 18.63 2.25 ;
      RECT 18.33 4.47 18.63 4.77 ;
      RECT 18.33 5.31 18.63 5.61 ;
      RECT 18.33 6.99 18.63 7.29 ;
      RECT 18.4 2.02 18.56 2.6 ;
      RECT 18.4 5.38 18.56 7.22 ;
      RECT 18.88 1.6 19.04 2.1 ;
      RECT 18.88 2.02 19.04 7.22 ;
      RECT 18.88 7.14 19.04 7.64 ;
    LAYER Metal2 ;
      RECT 0 0.74 19.68 1.78 ;
      RECT 1.1 3.215 1.3 4.345 ;
      RECT 2.06 1.955 2.26 3.505 ;
      RECT 2.54 2.375 2.74 4.345 ;
      RECT 3.5 2.375 3.7 4.345 ;
      RECT 3.5 4.055 3.7 5.185 ;
      RECT 3.98 2.375 4.18 4.345 ;
      RECT 3.98 4.055 4.18 5.605 ;
      RECT 4.46 2.375 4.66 3.925 ;
      RECT 4.46 3.925 4.66 4.055 ;
      RECT 4.46 4.055 4.66 6.025 ;
      RECT 4.46 5.735 4.66 6.865 ;
      RECT 5.9 2.375 6.1 4.345 ;
      RECT 5.9 4.055 6.1 6.025 ;
      RECT 6.38 2.375 6.58 4.345 ;
      RECT 6.38 4.055 6.58 6.025 ;
      RECT 6.38 5.735 6.58 6.865 ;
      RECT 7.34 1.955 7.54 4.345 ;
      RECT 7.34 4.055 7.54 6.025 ;
      RECT 7.82 1.955 8.02 4.345 ;
      RECT 7.82 4.055 8.02 5.605 ;
      RECT 8.78 1.955 8.98 4.345 ;
      RECT 8.78 4.055 8.98 5.185 ;
      RECT 9.26 1.955 9.46 4.345 ;
      RECT 9.26 4.055 9.46 5.605 ;
      RECT 10.22 1.955 10.42 3.925 ;
      RECT 10.22 3.925 10.42 4.055 ;
      RECT 10.22 4.055 10.42 5.605 ;
      RECT 10.7 1.955 10.9 4.345 ;
      RECT 10.7 4.055 10.9 5.605 ;
      RECT 11.66 1.955 11.86 4.345 ;
      RECT 11.66 4.055 11.86 5.605 ;
      RECT 12.14 1.955 12.34 4.345 ;
      RECT 12.14 4.055 12.34 6.025 ;
      RECT 13.1 2.375 13.3 4.345 ;
      RECT 13.1 4.055 13.3 6.025 ;
      RECT 13.1 5.735 13.3 6.865 ;
      RECT 13.58 2.375 13.78 4.345 ;
      RECT 13.58 4.055 13.78 6.025 ;
      RECT 15.02 2.375 15.22 3.505 ;
      RECT 15.02 3.215 15.22 4.345 ;
      RECT 15.02 4.055 15.22 6.025 ;
      RECT 15.02 5.735 15.22 6.865 ;
      RECT 15.5 2.375 15.7 3.505 ;
      RECT 15.5 3.215 15.7 4.345 ;
      RECT 15.5 4.055 15.7 5.605 ;
      RECT 15.5 6.155 15.7 7.285 ;
      RECT 15.98 2.375 16.18 3.505 ;
      RECT 15.98 3.215 16.18 4.345 ;
      RECT 15.98 4.055 16.18 5.185 ;
      RECT 15.98 6.155 16.18 7.285 ;
      RECT 16.94 3.215 17.14 4.345 ;
      RECT 16.94 4.055 17.14 5.185 ;
      RECT 16.94 6.155 17.14 7.285 ;
      RECT 17.42 1.955 17.62 3.085 ;
      RECT 18.38 4.475 18.58 5.605 ;
  END
END eghv_dlhq_1

END LIBRARY
