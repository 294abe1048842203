VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eghv_lgcp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eghv_lgcp_1 0 0 ;
  SIZE 26.88 BY 10.08 ;
  SYMMETRY X Y ;
  SITE eghvSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.3 ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 1.95 1.35 2.25 ;
        RECT 1.05 3.21 1.35 3.51 ;
        RECT 1.12 3.28 2.24 3.44 ;
        RECT 2.01 3.21 2.31 3.51 ;
        RECT 2.01 4.05 2.31 4.35 ;
        RECT 2.01 6.99 2.31 7.29 ;
        RECT 2.08 4.12 2.24 7.22 ;
        RECT 2.08 4.96 15.68 5.12 ;
        RECT 2.97 6.99 3.27 7.29 ;
        RECT 3.04 4.96 3.2 7.22 ;
        RECT 15.45 1.95 15.75 2.25 ;
        RECT 15.45 2.25 15.75 2.37 ;
        RECT 15.45 2.37 15.75 2.67 ;
        RECT 15.45 4.05 15.75 4.35 ;
        RECT 15.45 4.89 15.75 5.19 ;
        RECT 15.45 5.73 15.75 6.03 ;
        RECT 15.45 6.99 15.75 7.29 ;
        RECT 15.52 2.02 15.68 2.6 ;
        RECT 15.52 2.44 18.56 2.6 ;
        RECT 15.52 5.8 15.68 7.22 ;
        RECT 18.33 1.95 18.63 2.25 ;
        RECT 18.33 2.25 18.63 2.37 ;
        RECT 18.33 2.37 18.63 2.67 ;
        RECT 18.33 4.05 18.63 4.35 ;
        RECT 18.33 5.73 18.63 6.03 ;
        RECT 18.33 6.99 18.63 7.29 ;
        RECT 18.4 2.02 18.56 2.6 ;
        RECT 18.4 5.8 18.56 7.22 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 16.41 1.95 16.71 2.25 ;
        RECT 16.41 4.05 16.71 4.35 ;
        RECT 16.41 4.89 16.71 5.19 ;
        RECT 16.41 5.73 16.71 6.03 ;
        RECT 16.41 6.99 16.71 7.29 ;
        RECT 16.48 5.8 16.64 7.22 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.37 ;
    PORT
      LAYER Metal1 ;
        RECT 5.37 2.37 5.67 2.67 ;
        RECT 5.37 3.63 5.67 3.93 ;
        RECT 5.37 3.93 5.67 4.05 ;
        RECT 5.37 4.05 5.67 4.35 ;
        RECT 5.37 5.31 5.67 5.61 ;
        RECT 5.44 0.91 5.6 2.1 ;
        RECT 5.44 2.02 5.6 2.6 ;
        RECT 5.44 3.7 5.6 4.28 ;
        RECT 5.44 5.38 5.6 7.22 ;
        RECT 5.44 7.14 5.6 9.17 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.15 5.73 0.15 6.03 ;
        RECT -0.08 5.88 0.08 10.3 ;
        RECT 0 9.86 26.88 10.3 ;
        RECT 1.6 7.39 1.76 10.08 ;
        RECT 3.52 7.39 3.68 10.08 ;
        RECT 6.4 7.55 6.56 10.08 ;
        RECT 8.8 7.38 8.96 10.08 ;
        RECT 14.08 7.39 14.24 10.08 ;
        RECT 16 7.39 16.16 10.08 ;
        RECT 17.92 7.39 18.08 10.08 ;
        RECT 19.84 7.39 20 10.08 ;
        RECT 25.12 7.38 25.28 10.08 ;
        RECT 26.73 5.73 27.03 6.03 ;
        RECT 26.8 5.88 26.96 10.3 ;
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
        RECT 0 -0.22 26.88 0.22 ;
        RECT 4.48 0 4.64 1.85 ;
        RECT 6.4 0 6.56 1.85 ;
        RECT 8.8 0 8.96 1.86 ;
        RECT 13.12 0 13.28 1.76 ;
        RECT 16 0 16.16 1.76 ;
        RECT 18.88 0 19.04 1.76 ;
        RECT 24.16 0 24.32 1.86 ;
        RECT 26.73 4.05 27.03 4.35 ;
        RECT 26.8 -0.22 26.96 4.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.91 0.8 2.1 ;
      RECT 0.64 2.02 0.8 2.6 ;
      RECT 0.64 2.44 2.72 2.6 ;
      RECT 0.64 2.86 0.8 7.22 ;
      RECT 0.64 2.86 6.08 3.02 ;
      RECT 0.64 7.14 0.8 8.33 ;
      RECT 1.05 6.99 1.35 7.29 ;
      RECT 1.12 3.7 1.28 7.22 ;
      RECT 1.12 3.7 4.16 3.86 ;
      RECT 1.53 1.95 1.83 2.25 ;
      RECT 1.53 2.79 1.83 3.09 ;
      RECT 1.53 4.05 1.83 4.35 ;
      RECT 1.53 5.73 1.83 6.03 ;
      RECT 1.6 0.91 1.76 2.1 ;
      RECT 2.49 3.21 2.79 3.51 ;
      RECT 2.49 4.05 2.79 4.35 ;
      RECT 2.49 4.35 2.79 4.47 ;
      RECT 2.49 4.47 2.79 4.77 ;
      RECT 2.49 5.31 2.79 5.61 ;
      RECT 2.56 0.91 2.72 2.1 ;
      RECT 2.56 2.02 2.72 2.6 ;
      RECT 2.56 2.86 2.72 3.44 ;
      RECT 2.56 4.12 2.72 4.7 ;
      RECT 2.56 5.38 2.72 7.22 ;
      RECT 2.56 7.14 2.72 9.17 ;
      RECT 2.97 1.95 3.27 2.25 ;
      RECT 2.97 2.25 3.27 2.37 ;
      RECT 2.97 2.37 3.27 2.67 ;
      RECT 2.97 3.21 3.27 3.51 ;
      RECT 2.97 4.05 3.27 4.35 ;
      RECT 3.04 2.02 3.2 2.6 ;
      RECT 3.04 4.12 3.2 4.7 ;
      RECT 3.04 4.54 6.56 4.7 ;
      RECT 3.45 4.05 3.75 4.35 ;
      RECT 3.45 5.73 3.75 6.03 ;
      RECT 3.52 0.91 3.68 1.85 ;
      RECT 3.93 1.95 4.23 2.25 ;
      RECT 3.93 2.25 4.23 2.37 ;
      RECT 3.93 2.37 4.23 2.67 ;
      RECT 3.93 3.21 4.23 3.51 ;
      RECT 3.93 4.47 4.23 4.77 ;
      RECT 3.93 5.31 4.23 5.61 ;
      RECT 3.93 6.99 4.23 7.29 ;
      RECT 4 2.02 4.16 2.6 ;
      RECT 4 3.28 4.16 3.86 ;
      RECT 4 3.28 23.36 3.44 ;
      RECT 4 5.38 4.16 7.22 ;
      RECT 4.41 2.79 4.71 3.09 ;
      RECT 4.41 3.63 4.71 3.93 ;
      RECT 4.41 3.93 4.71 4.05 ;
      RECT 4.41 4.05 4.71 4.35 ;
      RECT 4.41 5.31 4.71 5.61 ;
      RECT 4.48 3.7 4.64 4.28 ;
      RECT 4.48 5.38 4.64 7.22 ;
      RECT 4.48 7.14 4.64 8.33 ;
      RECT 4.89 1.95 5.19 2.25 ;
      RECT 4.89 4.05 5.19 4.35 ;
      RECT 4.89 5.73 5.19 6.03 ;
      RECT 4.96 2.02 5.12 3.02 ;
      RECT 5.85 1.95 6.15 2.25 ;
      RECT 5.85 2.79 6.15 3.09 ;
      RECT 5.85 3.63 6.15 3.93 ;
      RECT 5.85 3.93 6.15 4.05 ;
      RECT 5.85 4.05 6.15 4.35 ;
      RECT 5.85 5.31 6.15 5.61 ;
      RECT 5.85 6.99 6.15 7.29 ;
      RECT 5.92 2.02 6.08 3.02 ;
      RECT 5.92 3.7 6.08 4.28 ;
      RECT 5.92 5.38 6.08 7.22 ;
      RECT 6.33 2.79 6.63 3.09 ;
      RECT 6.33 3.63 6.63 3.93 ;
      RECT 6.33 5.73 6.63 6.03 ;
      RECT 6.4 2.86 25.76 3.02 ;
      RECT 6.4 3.7 6.56 4.7 ;
      RECT 6.81 4.05 7.11 4.35 ;
      RECT 6.81 5.73 7.11 6.03 ;
      RECT 7.05 0.69 7.35 0.99 ;
      RECT 7.05 2.37 7.35 2.67 ;
      RECT 7.05 6.99 7.35 7.29 ;
      RECT 7.05 8.25 7.35 8.55 ;
      RECT 7.29 4.05 7.59 4.35 ;
      RECT 7.29 5.73 7.59 6.03 ;
      RECT 7.77 2.37 8.07 2.67 ;
      RECT 7.77 3.63 8.07 3.93 ;
      RECT 7.77 4.47 8.07 4.77 ;
      RECT 7.77 5.31 8.07 5.61 ;
      RECT 7.84 1.6 8 2.1 ;
      RECT 7.84 2.02 8 2.6 ;
      RECT 7.84 3.7 8 4.7 ;
      RECT 7.84 5.38 8 7.22 ;
      RECT 7.84 5.38 23.84 5.54 ;
      RECT 7.84 7.14 8 7.64 ;
      RECT 8.25 1.95 8.55 2.25 ;
      RECT 8.25 4.47 8.55 4.77 ;
      RECT 8.25 5.73 8.55 6.03 ;
      RECT 8.25 6.99 8.55 7.29 ;
      RECT 8.32 2.02 8.48 3.02 ;
      RECT 8.32 3.28 8.48 4.7 ;
      RECT 8.32 5.8 8.48 7.22 ;
      RECT 8.73 4.05 9.03 4.35 ;
      RECT 8.73 5.73 9.03 6.03 ;
      RECT 9.21 1.95 9.51 2.25 ;
      RECT 9.21 2.25 9.51 2.37 ;
      RECT 9.21 2.37 9.51 2.67 ;
      RECT 9.21 3.63 9.51 3.93 ;
      RECT 9.21 6.99 9.51 7.29 ;
      RECT 9.28 2.02 9.44 2.6 ;
      RECT 9.28 3.7 9.44 4.7 ;
      RECT 9.28 4.54 26.24 4.7 ;
      RECT 9.28 5.38 9.44 7.22 ;
      RECT 9.69 2.79 9.99 3.09 ;
      RECT 9.69 3.63 9.99 3.93 ;
      RECT 9.69 3.93 9.99 4.05 ;
      RECT 9.69 4.05 9.99 4.35 ;
      RECT 9.69 5.73 9.99 6.03 ;
      RECT 9.76 1.6 9.92 2.1 ;
      RECT 9.76 2.02 9.92 3.02 ;
      RECT 9.76 3.7 9.92 4.28 ;
      RECT 9.76 5.8 9.92 7.22 ;
      RECT 9.76 7.14 9.92 7.64 ;
      RECT 10.17 4.05 10.47 4.35 ;
      RECT 10.17 5.73 10.47 6.03 ;
      RECT 10.65 2.37 10.95 2.67 ;
      RECT 10.65 3.63 10.95 3.93 ;
      RECT 10.65 3.93 10.95 4.05 ;
      RECT 10.65 4.05 10.95 4.35 ;
      RECT 10.65 5.73 10.95 6.03 ;
      RECT 10.72 1.45 10.88 2.1 ;
      RECT 10.72 2.02 10.88 2.6 ;
      RECT 10.72 3.7 10.88 4.28 ;
      RECT 10.72 3.7 23.36 3.86 ;
      RECT 10.72 5.8 10.88 7.22 ;
      RECT 10.72 7.14 10.88 8.33 ;
      RECT 11.13 1.95 11.43 2.25 ;
      RECT 11.13 2.25 11.43 2.37 ;
      RECT 11.13 2.37 11.43 2.67 ;
      RECT 11.13 4.05 11.43 4.35 ;
      RECT 11.13 5.73 11.43 6.03 ;
      RECT 11.13 6.99 11.43 7.29 ;
      RECT 11.2 2.02 11.36 2.6 ;
      RECT 11.2 5.8 11.36 6.38 ;
      RECT 11.2 6.22 15.2 6.38 ;
      RECT 11.2 6.64 11.36 7.22 ;
      RECT 11.2 6.64 14.24 6.8 ;
      RECT 11.61 2.37 11.91 2.67 ;
      RECT 11.61 4.05 11.91 4.35 ;
      RECT 11.61 5.31 11.91 5.61 ;
      RECT 11.61 5.61 11.91 5.73 ;
      RECT 11.61 5.73 11.91 6.03 ;
      RECT 11.61 6.99 11.91 7.29 ;
      RECT 11.68 1.45 11.84 2.1 ;
      RECT 11.68 2.02 11.84 2.6 ;
      RECT 11.68 5.38 11.84 5.96 ;
      RECT 11.68 7.14 11.84 8.33 ;
      RECT 12.09 4.05 12.39 4.35 ;
      RECT 12.09 5.73 12.39 6.03 ;
      RECT 12.33 0.69 12.63 0.99 ;
      RECT 12.33 2.37 12.63 2.67 ;
      RECT 12.33 6.99 12.63 7.29 ;
      RECT 12.33 8.25 12.63 8.55 ;
      RECT 12.57 4.05 12.87 4.35 ;
      RECT 12.57 5.73 12.87 6.03 ;
      RECT 13.05 4.05 13.35 4.35 ;
      RECT 13.05 5.73 13.35 6.03 ;
      RECT 13.12 6.64 13.28 7.22 ;
      RECT 13.12 7.14 13.28 8.33 ;
      RECT 13.53 1.95 13.83 2.25 ;
      RECT 13.53 2.25 13.83 2.37 ;
      RECT 13.53 2.37 13.83 2.67 ;
      RECT 13.53 4.05 13.83 4.35 ;
      RECT 13.53 5.73 13.83 6.03 ;
      RECT 13.53 6.03 13.83 6.15 ;
      RECT 13.53 6.15 13.83 6.45 ;
      RECT 13.53 6.99 13.83 7.29 ;
      RECT 13.6 2.02 13.76 2.6 ;
      RECT 13.6 5.8 13.76 6.38 ;
      RECT 14.01 2.37 14.31 2.67 ;
      RECT 14.01 4.05 14.31 4.35 ;
      RECT 14.01 5.73 14.31 6.03 ;
      RECT 14.01 6.57 14.31 6.87 ;
      RECT 14.08 1.5 14.24 2.1 ;
      RECT 14.08 2.02 14.24 2.6 ;
      RECT 14.49 4.05 14.79 4.35 ;
      RECT 14.49 5.73 14.79 6.03 ;
      RECT 14.97 2.37 15.27 2.67 ;
      RECT 14.97 4.05 15.27 4.35 ;
      RECT 14.97 5.73 15.27 6.03 ;
      RECT 15.04 1.5 15.2 2.1 ;
      RECT 15.04 2.02 15.2 2.6 ;
      RECT 15.04 5.8 15.2 7.22 ;
      RECT 15.04 7.14 15.2 8.33 ;
      RECT 15.93 4.05 16.23 4.35 ;
      RECT 15.93 5.73 16.23 6.03 ;
      RECT 16.89 1.95 17.19 2.25 ;
      RECT 16.89 3.63 17.19 3.93 ;
      RECT 16.89 3.93 17.19 4.05 ;
      RECT 16.89 4.05 17.19 4.35 ;
      RECT 16.89 4.89 17.19 5.19 ;
      RECT 16.89 5.73 17.19 6.03 ;
      RECT 16.96 0.91 17.12 2.1 ;
      RECT 16.96 3.7 17.12 4.28 ;
      RECT 16.96 5.8 17.12 7.22 ;
      RECT 16.96 7.14 17.12 9.17 ;
      RECT 17.37 4.05 17.67 4.35 ;
      RECT 17.37 5.73 17.67 6.03 ;
      RECT 17.85 1.95 18.15 2.25 ;
      RECT 17.85 4.05 18.15 4.35 ;
      RECT 17.85 4.89 18.15 5.19 ;
      RECT 17.85 5.73 18.15 6.03 ;
      RECT 17.92 1.5 18.08 2.1 ;
      RECT 17.92 4.96 21.92 5.12 ;
      RECT 18.81 4.05 19.11 4.35 ;
      RECT 18.81 4.89 19.11 5.19 ;
      RECT 18.81 5.73 19.11 6.03 ;
      RECT 18.88 5.8 19.04 7.22 ;
      RECT 18.88 7.14 19.04 8.33 ;
      RECT 19.29 1.95 19.59 2.25 ;
      RECT 19.29 2.25 19.59 2.37 ;
      RECT 19.29 2.37 19.59 2.67 ;
      RECT 19.29 4.05 19.59 4.35 ;
      RECT 19.29 4.89 19.59 5.19 ;
      RECT 19.29 5.73 19.59 6.03 ;
      RECT 19.36 2.02 19.52 2.6 ;
      RECT 19.77 2.37 20.07 2.67 ;
      RECT 19.77 4.05 20.07 4.35 ;
      RECT 19.77 5.73 20.07 6.03 ;
      RECT 19.84 1.5 20 2.1 ;
      RECT 19.84 2.02 20 2.6 ;
      RECT 19.84 5.8 20 6.38 ;
      RECT 19.84 6.22 22.88 6.38 ;
      RECT 20.25 4.05 20.55 4.35 ;
      RECT 20.25 4.89 20.55 5.19 ;
      RECT 20.25 5.73 20.55 6.03 ;
      RECT 20.25 6.57 20.55 6.87 ;
      RECT 20.25 6.87 20.55 6.99 ;
      RECT 20.25 6.99 20.55 7.29 ;
      RECT 20.32 6.64 20.48 7.22 ;
      RECT 20.49 0.69 20.79 0.99 ;
      RECT 20.49 2.37 20.79 2.67 ;
      RECT 20.73 4.05 21.03 4.35 ;
      RECT 20.73 5.73 21.03 6.03 ;
      RECT 20.8 6.22 20.96 7.22 ;
      RECT 20.8 7.14 20.96 8.33 ;
      RECT 21.21 2.37 21.51 2.67 ;
      RECT 21.21 4.05 21.51 4.35 ;
      RECT 21.21 5.73 21.51 6.03 ;
      RECT 21.28 1.45 21.44 2.1 ;
      RECT 21.28 2.02 21.44 2.6 ;
      RECT 21.28 4.12 21.44 4.7 ;
      RECT 21.45 6.99 21.75 7.29 ;
      RECT 21.45 8.25 21.75 8.55 ;
      RECT 21.69 1.95 21.99 2.25 ;
      RECT 21.69 2.25 21.99 2.37 ;
      RECT 21.69 2.37 21.99 2.67 ;
      RECT 21.69 4.05 21.99 4.35 ;
      RECT 21.69 4.89 21.99 5.19 ;
      RECT 21.69 5.73 21.99 6.03 ;
      RECT 21.76 2.02 21.92 2.6 ;
      RECT 22.17 2.37 22.47 2.67 ;
      RECT 22.17 3.63 22.47 3.93 ;
      RECT 22.17 4.89 22.47 5.19 ;
      RECT 22.17 5.73 22.47 6.03 ;
      RECT 22.17 6.57 22.47 6.87 ;
      RECT 22.24 1.45 22.4 2.1 ;
      RECT 22.24 2.02 22.4 2.6 ;
      RECT 22.24 4.54 22.4 5.12 ;
      RECT 22.24 6.64 22.4 7.22 ;
      RECT 22.24 7.14 22.4 8.33 ;
      RECT 22.65 4.05 22.95 4.35 ;
      RECT 22.65 5.73 22.95 6.03 ;
      RECT 22.65 6.99 22.95 7.29 ;
      RECT 22.72 6.22 22.88 7.22 ;
      RECT 23.13 2.37 23.43 2.67 ;
      RECT 23.13 3.21 23.43 3.51 ;
      RECT 23.13 4.05 23.43 4.35 ;
      RECT 23.13 4.89 23.43 5.19 ;
      RECT 23.13 5.73 23.43 6.03 ;
      RECT 23.2 1.6 23.36 2.1 ;
      RECT 23.2 2.02 23.36 2.6 ;
      RECT 23.2 2.44 24.8 2.6 ;
      RECT 23.2 3.7 23.36 4.28 ;
      RECT 23.2 5.8 23.36 7.22 ;
      RECT 23.2 7.14 23.36 8.33 ;
      RECT 23.61 1.95 23.91 2.25 ;
      RECT 23.61 3.21 23.91 3.51 ;
      RECT 23.61 4.05 23.91 4.35 ;
      RECT 23.61 4.89 23.91 5.19 ;
      RECT 23.61 5.73 23.91 6.03 ;
      RECT 23.68 3.28 23.84 4.28 ;
      RECT 23.68 4.96 23.84 5.54 ;
      RECT 24.09 2.37 24.39 2.67 ;
      RECT 24.09 3.21 24.39 3.51 ;
      RECT 24.09 4.05 24.39 4.35 ;
      RECT 24.09 4.89 24.39 5.19 ;
      RECT 24.16 3.28 24.32 4.28 ;
      RECT 24.16 4.96 24.32 7.22 ;
      RECT 24.16 7.14 24.32 7.64 ;
      RECT 24.57 1.95 24.87 2.25 ;
      RECT 24.57 4.05 24.87 4.35 ;
      RECT 24.57 6.99 24.87 7.29 ;
      RECT 24.64 2.02 24.8 2.6 ;
      RECT 24.64 4.54 24.8 7.22 ;
      RECT 25.05 2.37 25.35 2.67 ;
      RECT 25.05 3.21 25.35 3.51 ;
      RECT 25.05 5.73 25.35 6.03 ;
      RECT 25.12 1.6 25.28 2.1 ;
      RECT 25.12 2.02 25.28 2.6 ;
      RECT 25.12 3.28 25.28 4.7 ;
      RECT 25.53 4.05 25.83 4.35 ;
      RECT 25.53 4.89 25.83 5.19 ;
      RECT 25.53 6.99 25.83 7.29 ;
      RECT 25.6 2.86 25.76 4.28 ;
      RECT 25.6 4.96 25.76 7.22 ;
      RECT 26.01 4.05 26.31 4.35 ;
      RECT 26.08 4.54 26.24 7.22 ;
      RECT 26.08 7.14 26.24 7.64 ;
    LAYER Metal2 ;
      RECT 0 0.74 26.88 1.78 ;
      RECT 1.1 1.955 1.3 3.505 ;
      RECT 1.58 1.955 1.78 3.085 ;
      RECT 2.06 3.215 2.26 4.345 ;
      RECT 2.54 3.215 2.74 4.345 ;
      RECT 2.54 4.345 2.74 4.475 ;
      RECT 2.54 4.475 2.74 5.605 ;
      RECT 3.02 2.375 3.22 3.505 ;
      RECT 3.02 3.215 3.22 4.345 ;
      RECT 3.98 2.375 4.18 3.505 ;
      RECT 3.98 4.475 4.18 5.605 ;
      RECT 4.46 2.795 4.66 3.925 ;
      RECT 4.46 3.925 4.66 4.055 ;
      RECT 4.46 4.055 4.66 5.605 ;
      RECT 5.42 2.375 5.62 3.925 ;
      RECT 5.42 3.925 5.62 4.055 ;
      RECT 5.42 4.055 5.62 5.605 ;
      RECT 5.9 2.795 6.1 3.925 ;
      RECT 5.9 3.925 6.1 4.055 ;
      RECT 5.9 4.055 6.1 5.605 ;
      RECT 6.38 2.795 6.58 3.925 ;
      RECT 7.82 2.375 8.02 3.925 ;
      RECT 7.82 4.475 8.02 5.605 ;
      RECT 8.3 4.475 8.5 6.025 ;
      RECT 9.26 2.375 9.46 3.925 ;
      RECT 9.74 2.795 9.94 3.925 ;
      RECT 9.74 3.925 9.94 4.055 ;
      RECT 9.74 4.055 9.94 6.025 ;
      RECT 10.7 2.375 10.9 3.925 ;
      RECT 10.7 3.925 10.9 4.055 ;
      RECT 10.7 4.055 10.9 6.025 ;
      RECT 11.18 2.375 11.38 4.345 ;
      RECT 11.18 4.055 11.38 6.025 ;
      RECT 11.66 2.375 11.86 4.345 ;
      RECT 11.66 4.055 11.86 5.605 ;
      RECT 11.66 5.605 11.86 5.735 ;
      RECT 11.66 5.735 11.86 7.285 ;
      RECT 13.58 2.375 13.78 4.345 ;
      RECT 13.58 4.055 13.78 6.025 ;
      RECT 13.58 6.025 13.78 6.155 ;
      RECT 13.58 6.155 13.78 7.285 ;
      RECT 14.06 2.375 14.26 4.345 ;
      RECT 14.06 4.055 14.26 6.025 ;
      RECT 14.06 5.735 14.26 6.865 ;
      RECT 15.02 2.375 15.22 4.345 ;
      RECT 15.02 4.055 15.22 6.025 ;
      RECT 15.5 2.375 15.7 4.345 ;
      RECT 15.5 4.055 15.7 5.185 ;
      RECT 15.5 4.895 15.7 6.025 ;
      RECT 16.46 1.955 16.66 4.345 ;
      RECT 16.46 4.055 16.66 5.185 ;
      RECT 16.46 4.895 16.66 6.025 ;
      RECT 16.94 1.955 17.14 3.925 ;
      RECT 16.94 3.925 17.14 4.055 ;
      RECT 16.94 4.055 17.14 5.185 ;
      RECT 16.94 4.895 17.14 6.025 ;
      RECT 17.9 1.955 18.1 4.345 ;
      RECT 17.9 4.055 18.1 5.185 ;
      RECT 18.38 2.375 18.58 4.345 ;
      RECT 18.38 4.055 18.58 6.025 ;
      RECT 18.86 4.895 19.06 6.025 ;
      RECT 19.34 2.375 19.54 4.345 ;
      RECT 19.34 4.055 19.54 5.185 ;
      RECT 19.82 2.375 20.02 4.345 ;
      RECT 19.82 4.055 20.02 6.025 ;
      RECT 20.3 4.895 20.5 6.025 ;
      RECT 20.3 5.735 20.5 6.865 ;
      RECT 21.26 2.375 21.46 4.345 ;
      RECT 21.74 2.375 21.94 4.345 ;
      RECT 21.74 4.055 21.94 5.185 ;
      RECT 22.22 2.375 22.42 3.925 ;
      RECT 22.22 4.895 22.42 6.025 ;
      RECT 22.22 5.735 22.42 6.865 ;
      RECT 23.18 2.375 23.38 3.505 ;
      RECT 23.18 4.055 23.38 5.185 ;
      RECT 23.18 4.895 23.38 6.025 ;
      RECT 23.66 1.955 23.86 3.505 ;
      RECT 23.66 4.055 23.86 5.185 ;
      RECT 24.14 2.375 24.34 3.505 ;
      RECT 24.14 4.055 24.34 5.185 ;
      RECT 25.1 2.375 25.3 3.505 ;
      RECT 25.58 4.055 25.78 5.185 ;
  END
END eghv_lgcp_1

END LIBRARY
