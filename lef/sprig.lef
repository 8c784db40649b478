# sprig.lef: written by sprig views from the cells' LEF; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sp_tgmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sp_tgmux2_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.55 2.245 ;
        RECT 1.39 0.9 1.55 1.535 ;
        RECT 1.39 2.245 1.55 3.17 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.57 2.245 ;
        RECT 2.41 0.9 2.57 1.535 ;
        RECT 2.41 2.245 2.57 3.17 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.46 0.585 2.245 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.532 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.535 2.06 2.245 ;
        RECT 1.9 0.9 2.06 1.535 ;
        RECT 1.9 2.245 2.06 3.17 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.23 2.84 0.39 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.23 0.22 0.39 1.07 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.88 0.81 1.04 3.1 ;
  END
END sp_tgmux2_1

MACRO sp_xnx2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sp_xnx2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2223 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.45 0.585 1.96 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2015 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 1.98 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    ANTENNADIFFAREA 0.114 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.75 3.665 1.65 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    ANTENNADIFFAREA 0.4478 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.8 2.48 0.96 ;
        RECT 2.32 0.96 2.48 1.19 ;
        RECT 2.32 1.19 3.065 1.35 ;
        RECT 2.855 1.35 3.015 1.83 ;
        RECT 2.855 1.83 3.945 1.99 ;
        RECT 3.505 2.7 3.945 2.96 ;
        RECT 3.64 1.99 3.945 2.7 ;
    END
  END XN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.255 2.235 0.415 3.56 ;
        RECT 2.66 2.71 2.82 3.56 ;
        RECT 4.325 2.84 4.485 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.255 0.22 0.415 1.01 ;
        RECT 2.66 0.22 2.82 1.01 ;
        RECT 4.325 0.22 4.485 1.01 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 0.75 0.925 1.84 ;
      RECT 0.765 1.84 1.775 2 ;
      RECT 0.765 2 0.925 3.175 ;
      RECT 1.105 1.4 1.265 1.45 ;
      RECT 1.105 1.45 2.115 1.61 ;
      RECT 1.105 1.61 1.265 1.66 ;
      RECT 1.36 2.235 1.52 2.6 ;
      RECT 1.36 2.6 2.48 2.76 ;
      RECT 1.36 2.76 1.52 3.175 ;
      RECT 1.615 1.79 1.775 1.84 ;
      RECT 1.615 2 1.775 2.05 ;
      RECT 1.955 1.15 2.115 1.45 ;
      RECT 1.955 1.61 2.115 2.42 ;
      RECT 2.32 2.17 3.46 2.33 ;
      RECT 2.32 2.33 2.48 2.6 ;
  END
END sp_xnx2_1

MACRO sp_dca_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sp_dca_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.535 3.95 2.245 ;
        RECT 3.79 0.91 3.95 1.535 ;
        RECT 3.79 2.245 3.95 2.91 ;
    END
  END A
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7072 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 2.245 ;
    END
  END X
  PIN XN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7072 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 1.535 6.825 2.245 ;
    END
  END XN
  PIN CI1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1768 LAYER Metal1 ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 0.44 2.93 0.6 ;
        RECT 2.77 0.6 2.93 1.535 ;
        RECT 2.77 1.535 2.985 2.245 ;
        RECT 2.77 2.245 2.93 2.91 ;
    END
  END CI1
  PIN CI2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1768 LAYER Metal1 ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.535 4.97 2.245 ;
        RECT 4.81 0.44 7.485 0.6 ;
        RECT 4.81 0.6 4.97 1.535 ;
        RECT 4.81 2.245 4.97 2.91 ;
    END
  END CI2
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 0.91 2.42 1.535 ;
        RECT 2.26 1.535 2.505 2.245 ;
        RECT 2.26 2.245 2.42 2.91 ;
    END
  END S1
  PIN CO1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 2.245 ;
        RECT 3.28 0.91 3.44 1.535 ;
        RECT 3.28 2.245 3.44 2.91 ;
    END
  END CO1
  PIN S2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 1.535 5.48 2.245 ;
        RECT 5.32 0.91 5.48 1.535 ;
        RECT 5.32 2.245 5.48 2.91 ;
    END
  END S2
  PIN CO2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.535 4.46 2.245 ;
        RECT 4.3 0.91 4.46 1.535 ;
        RECT 4.3 2.245 4.46 2.91 ;
    END
  END CO2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
        RECT 0.23 2.31 0.39 3.56 ;
        RECT 7.665 2.31 7.825 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.23 0.22 0.39 1.17 ;
        RECT 7.665 0.22 7.825 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.875 0.78 1.91 0.94 ;
      RECT 0.875 0.94 1.035 2.91 ;
      RECT 1.75 0.94 1.91 2.91 ;
      RECT 5.83 0.78 7.18 0.94 ;
      RECT 5.83 0.94 5.99 2.91 ;
      RECT 7.02 0.94 7.18 2.91 ;
  END
END sp_dca_1

MACRO sp_dfrbp4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sp_dfrbp4_1 0 0 ;
  SIZE 52.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.375 0.695 10.665 1.58 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 22.375 0.695 22.665 1.58 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 29.175 0.695 29.515 0.985 ;
        RECT 29.225 0.985 29.515 1.58 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 41.175 0.695 41.515 0.985 ;
        RECT 41.225 0.985 41.515 1.58 ;
    END
  END D3
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.375 1.635 24.585 3.085 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 37.79 0.695 38.08 1.58 ;
    END
  END RESET_B
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.23 0.78 0.39 2.795 ;
        RECT 0.23 2.795 0.585 3.085 ;
        RECT 0.23 3.085 0.39 3.18 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.23 0.78 12.39 2.795 ;
        RECT 12.23 2.795 12.585 3.085 ;
        RECT 12.23 3.085 12.39 3.18 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 39.215 2.835 39.66 3.045 ;
        RECT 39.5 0.78 39.66 2.835 ;
        RECT 39.5 3.045 39.66 3.18 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 51.215 2.835 51.66 3.045 ;
        RECT 51.5 0.78 51.66 2.835 ;
        RECT 51.5 3.045 51.66 3.18 ;
    END
  END Q3
  PIN Q_N0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.795 1.63 3.085 ;
        RECT 1.47 0.78 1.63 2.795 ;
        RECT 1.47 3.085 1.63 3.18 ;
    END
  END Q_N0
  PIN Q_N1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.335 2.795 13.63 3.085 ;
        RECT 13.47 0.78 13.63 2.795 ;
        RECT 13.47 3.085 13.63 3.18 ;
    END
  END Q_N1
  PIN Q_N2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 38.255 2.835 38.545 3.045 ;
        RECT 38.26 0.78 38.42 2.835 ;
        RECT 38.26 3.045 38.42 3.18 ;
    END
  END Q_N2
  PIN Q_N3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 50.255 2.835 50.545 3.045 ;
        RECT 50.26 0.78 50.42 2.835 ;
        RECT 50.26 3.045 50.42 3.18 ;
    END
  END Q_N3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 52.32 4 ;
        RECT 0.96 2.24 1.12 3.56 ;
        RECT 2.305 2.34 2.465 3.56 ;
        RECT 3.57 2.34 3.73 3.56 ;
        RECT 5.875 2.34 6.035 3.56 ;
        RECT 8 2.65 8.16 3.56 ;
        RECT 11.175 2.65 11.335 3.56 ;
        RECT 12.96 2.24 13.12 3.56 ;
        RECT 14.305 2.34 14.465 3.56 ;
        RECT 15.57 2.34 15.73 3.56 ;
        RECT 17.875 2.34 18.035 3.56 ;
        RECT 20 2.65 20.16 3.56 ;
        RECT 23.175 2.65 23.335 3.56 ;
        RECT 24.765 2.595 24.925 3.56 ;
        RECT 26 2.595 26.16 3.56 ;
        RECT 27.17 2.595 27.33 3.56 ;
        RECT 28.555 2.65 28.715 3.56 ;
        RECT 31.73 2.65 31.89 3.56 ;
        RECT 33.855 2.34 34.015 3.56 ;
        RECT 36.16 2.34 36.32 3.56 ;
        RECT 37.425 2.34 37.585 3.56 ;
        RECT 38.77 2.24 38.93 3.56 ;
        RECT 40.555 2.65 40.715 3.56 ;
        RECT 43.73 2.65 43.89 3.56 ;
        RECT 45.855 2.34 46.015 3.56 ;
        RECT 48.16 2.34 48.32 3.56 ;
        RECT 49.425 2.34 49.585 3.56 ;
        RECT 50.77 2.24 50.93 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 52.32 0.22 ;
        RECT 0.96 0.22 1.12 1.38 ;
        RECT 3.57 0.22 3.73 1.11 ;
        RECT 6.655 0.22 6.815 1.11 ;
        RECT 7.49 0.22 7.65 1.07 ;
        RECT 11.685 0.22 11.845 1.07 ;
        RECT 12.96 0.22 13.12 1.38 ;
        RECT 15.57 0.22 15.73 1.11 ;
        RECT 18.655 0.22 18.815 1.11 ;
        RECT 19.49 0.22 19.65 1.07 ;
        RECT 23.685 0.22 23.845 1.07 ;
        RECT 24.765 0.22 24.925 1.11 ;
        RECT 26 0.22 26.16 1.11 ;
        RECT 27.17 0.22 27.33 1.11 ;
        RECT 28.045 0.22 28.205 1.07 ;
        RECT 32.24 0.22 32.4 1.07 ;
        RECT 33.075 0.22 33.235 1.11 ;
        RECT 36.16 0.22 36.32 1.11 ;
        RECT 38.77 0.22 38.93 1.38 ;
        RECT 40.045 0.22 40.205 1.07 ;
        RECT 44.24 0.22 44.4 1.07 ;
        RECT 45.075 0.22 45.235 1.11 ;
        RECT 48.16 0.22 48.32 1.11 ;
        RECT 50.77 0.22 50.93 1.38 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.785 0.78 2.335 ;
      RECT 1.81 1.265 2.1 1.58 ;
      RECT 2.28 0.965 2.49 1.925 ;
      RECT 2.305 0.85 2.465 0.965 ;
      RECT 2.79 1.635 3 2.485 ;
      RECT 2.815 2.485 2.975 2.94 ;
      RECT 3.18 1.225 3.39 1.655 ;
      RECT 3.91 1.905 4.12 2.335 ;
      RECT 4.3 1.635 4.51 2.485 ;
      RECT 4.325 2.485 4.485 2.94 ;
      RECT 4.77 1.265 5.06 1.58 ;
      RECT 4.835 0.85 4.995 1.265 ;
      RECT 4.835 1.58 4.995 2.94 ;
      RECT 5.46 1.905 5.67 2.335 ;
      RECT 5.85 0.965 6.06 1.925 ;
      RECT 5.875 0.85 6.035 0.965 ;
      RECT 6.24 1.905 6.45 2.335 ;
      RECT 6.63 1.635 6.84 2.485 ;
      RECT 6.655 2.485 6.815 2.94 ;
      RECT 6.995 0.735 7.285 1.05 ;
      RECT 6.995 2.81 7.285 3.125 ;
      RECT 7.465 2.365 7.675 2.795 ;
      RECT 7.49 2.795 7.65 2.91 ;
      RECT 7.68 1.265 7.97 1.58 ;
      RECT 8.19 1.675 8.48 1.99 ;
      RECT 8.67 1.265 8.96 1.58 ;
      RECT 8.965 2.365 9.175 2.795 ;
      RECT 8.99 2.795 9.15 2.91 ;
      RECT 9.435 1.98 9.725 2.295 ;
      RECT 9.5 0.81 9.66 1.98 ;
      RECT 9.5 2.295 9.66 2.91 ;
      RECT 9.985 0.925 10.195 2.745 ;
      RECT 10.01 0.81 10.17 0.925 ;
      RECT 10.855 1.675 11.145 1.99 ;
      RECT 11.365 1.265 11.655 1.58 ;
      RECT 11.66 2.045 11.87 2.795 ;
      RECT 11.685 2.795 11.845 2.91 ;
      RECT 12.57 1.785 12.78 2.335 ;
      RECT 13.81 1.265 14.1 1.58 ;
      RECT 14.28 0.965 14.49 1.925 ;
      RECT 14.305 0.85 14.465 0.965 ;
      RECT 14.79 1.635 15 2.485 ;
      RECT 14.815 2.485 14.975 2.94 ;
      RECT 15.18 1.225 15.39 1.655 ;
      RECT 15.91 1.905 16.12 2.335 ;
      RECT 16.3 1.635 16.51 2.485 ;
      RECT 16.325 2.485 16.485 2.94 ;
      RECT 16.77 1.265 17.06 1.58 ;
      RECT 16.835 0.85 16.995 1.265 ;
      RECT 16.835 1.58 16.995 2.94 ;
      RECT 17.46 1.905 17.67 2.335 ;
      RECT 17.85 0.965 18.06 1.925 ;
      RECT 17.875 0.85 18.035 0.965 ;
      RECT 18.24 1.905 18.45 2.335 ;
      RECT 18.63 1.635 18.84 2.485 ;
      RECT 18.655 2.485 18.815 2.94 ;
      RECT 18.995 0.735 19.285 1.05 ;
      RECT 18.995 2.81 19.285 3.125 ;
      RECT 19.465 2.365 19.675 2.795 ;
      RECT 19.49 2.795 19.65 2.91 ;
      RECT 19.68 1.265 19.97 1.58 ;
      RECT 20.19 1.675 20.48 1.99 ;
      RECT 20.67 1.265 20.96 1.58 ;
      RECT 20.965 2.365 21.175 2.795 ;
      RECT 20.99 2.795 21.15 2.91 ;
      RECT 21.435 1.98 21.725 2.295 ;
      RECT 21.5 0.81 21.66 1.98 ;
      RECT 21.5 2.295 21.66 2.91 ;
      RECT 21.985 0.925 22.195 2.745 ;
      RECT 22.01 0.81 22.17 0.925 ;
      RECT 22.855 1.675 23.145 1.99 ;
      RECT 23.365 1.265 23.655 1.58 ;
      RECT 23.66 2.045 23.87 2.795 ;
      RECT 23.685 2.795 23.845 2.91 ;
      RECT 24.955 1.675 25.245 1.99 ;
      RECT 25.425 0.735 25.715 1.05 ;
      RECT 25.425 1.98 25.715 2.295 ;
      RECT 25.49 1.05 25.65 1.98 ;
      RECT 25.49 2.295 25.65 3.195 ;
      RECT 26.19 1.98 26.48 2.295 ;
      RECT 26.595 2.81 26.885 3.125 ;
      RECT 26.66 0.85 26.82 2.81 ;
      RECT 26.66 3.125 26.82 3.195 ;
      RECT 28.02 2.045 28.23 2.795 ;
      RECT 28.045 2.795 28.205 2.91 ;
      RECT 28.235 1.265 28.525 1.58 ;
      RECT 28.745 1.675 29.035 1.99 ;
      RECT 29.695 0.925 29.905 2.745 ;
      RECT 29.72 0.81 29.88 0.925 ;
      RECT 30.165 1.98 30.455 2.295 ;
      RECT 30.23 0.81 30.39 1.98 ;
      RECT 30.23 2.295 30.39 2.91 ;
      RECT 30.715 2.365 30.925 2.795 ;
      RECT 30.74 2.795 30.9 2.91 ;
      RECT 30.93 1.265 31.22 1.58 ;
      RECT 31.41 1.675 31.7 1.99 ;
      RECT 31.92 1.265 32.21 1.58 ;
      RECT 32.215 2.365 32.425 2.795 ;
      RECT 32.24 2.795 32.4 2.91 ;
      RECT 32.605 0.735 32.895 1.05 ;
      RECT 32.605 2.81 32.895 3.125 ;
      RECT 33.05 1.635 33.26 2.485 ;
      RECT 33.075 2.485 33.235 2.94 ;
      RECT 33.44 1.905 33.65 2.335 ;
      RECT 33.83 0.965 34.04 1.925 ;
      RECT 33.855 0.85 34.015 0.965 ;
      RECT 34.22 1.905 34.43 2.335 ;
      RECT 34.83 1.265 35.12 1.58 ;
      RECT 34.895 0.85 35.055 1.265 ;
      RECT 34.895 1.58 35.055 2.94 ;
      RECT 35.38 1.635 35.59 2.485 ;
      RECT 35.405 2.485 35.565 2.94 ;
      RECT 35.77 1.905 35.98 2.335 ;
      RECT 36.5 1.225 36.71 1.655 ;
      RECT 36.89 1.635 37.1 2.485 ;
      RECT 36.915 2.485 37.075 2.94 ;
      RECT 37.4 0.965 37.61 1.925 ;
      RECT 37.425 0.85 37.585 0.965 ;
      RECT 39.11 1.785 39.32 2.335 ;
      RECT 40.02 2.045 40.23 2.795 ;
      RECT 40.045 2.795 40.205 2.91 ;
      RECT 40.235 1.265 40.525 1.58 ;
      RECT 40.745 1.675 41.035 1.99 ;
      RECT 41.695 0.925 41.905 2.745 ;
      RECT 41.72 0.81 41.88 0.925 ;
      RECT 42.165 1.98 42.455 2.295 ;
      RECT 42.23 0.81 42.39 1.98 ;
      RECT 42.23 2.295 42.39 2.91 ;
      RECT 42.715 2.365 42.925 2.795 ;
      RECT 42.74 2.795 42.9 2.91 ;
      RECT 42.93 1.265 43.22 1.58 ;
      RECT 43.41 1.675 43.7 1.99 ;
      RECT 43.92 1.265 44.21 1.58 ;
      RECT 44.215 2.365 44.425 2.795 ;
      RECT 44.24 2.795 44.4 2.91 ;
      RECT 44.605 0.735 44.895 1.05 ;
      RECT 44.605 2.81 44.895 3.125 ;
      RECT 45.05 1.635 45.26 2.485 ;
      RECT 45.075 2.485 45.235 2.94 ;
      RECT 45.44 1.905 45.65 2.335 ;
      RECT 45.83 0.965 46.04 1.925 ;
      RECT 45.855 0.85 46.015 0.965 ;
      RECT 46.22 1.905 46.43 2.335 ;
      RECT 46.83 1.265 47.12 1.58 ;
      RECT 46.895 0.85 47.055 1.265 ;
      RECT 46.895 1.58 47.055 2.94 ;
      RECT 47.38 1.635 47.59 2.485 ;
      RECT 47.405 2.485 47.565 2.94 ;
      RECT 47.77 1.905 47.98 2.335 ;
      RECT 48.5 1.225 48.71 1.655 ;
      RECT 48.89 1.635 49.1 2.485 ;
      RECT 48.915 2.485 49.075 2.94 ;
      RECT 49.4 0.965 49.61 1.925 ;
      RECT 49.425 0.85 49.585 0.965 ;
      RECT 49.79 1.265 50.08 1.58 ;
      RECT 51.11 1.785 51.32 2.335 ;
    LAYER Metal2 ;
      RECT 0.53 2.09 5.71 2.29 ;
      RECT 1.595 1.27 2.315 1.47 ;
      RECT 2.24 1.68 3.04 1.88 ;
      RECT 3.14 1.27 5.06 1.47 ;
      RECT 4.26 1.68 11.145 1.88 ;
      RECT 6.2 2.09 11.91 2.29 ;
      RECT 6.78 0.74 7.5 0.94 ;
      RECT 6.78 2.92 7.5 3.12 ;
      RECT 7.425 2.5 10.235 2.7 ;
      RECT 7.465 1.27 8.185 1.47 ;
      RECT 8.67 1.27 10.665 1.47 ;
      RECT 11.15 1.27 11.87 1.47 ;
      RECT 12.53 2.09 17.71 2.29 ;
      RECT 13.595 1.27 14.315 1.47 ;
      RECT 14.24 1.68 15.04 1.88 ;
      RECT 15.14 1.27 17.06 1.47 ;
      RECT 16.26 1.68 23.145 1.88 ;
      RECT 18.2 2.09 23.91 2.29 ;
      RECT 18.78 0.74 19.5 0.94 ;
      RECT 18.78 2.92 19.5 3.12 ;
      RECT 19.425 2.5 22.235 2.7 ;
      RECT 19.465 1.27 20.185 1.47 ;
      RECT 20.67 1.27 22.665 1.47 ;
      RECT 23.15 1.27 23.87 1.47 ;
      RECT 24.335 1.68 25.245 1.88 ;
      RECT 25.21 0.74 25.93 0.94 ;
      RECT 25.425 2.09 26.48 2.29 ;
      RECT 26.38 2.92 27.1 3.12 ;
      RECT 27.98 2.09 33.69 2.29 ;
      RECT 28.02 1.27 28.74 1.47 ;
      RECT 28.745 1.68 35.63 1.88 ;
      RECT 29.225 1.27 31.22 1.47 ;
      RECT 29.655 2.5 32.465 2.7 ;
      RECT 31.705 1.27 32.425 1.47 ;
      RECT 32.39 0.74 33.11 0.94 ;
      RECT 32.39 2.92 33.11 3.12 ;
      RECT 34.18 2.09 39.36 2.29 ;
      RECT 34.83 1.27 36.75 1.47 ;
      RECT 36.85 1.68 37.65 1.88 ;
      RECT 37.575 1.27 38.295 1.47 ;
      RECT 39.98 2.09 45.69 2.29 ;
      RECT 40.02 1.27 40.74 1.47 ;
      RECT 40.745 1.68 47.63 1.88 ;
      RECT 41.225 1.27 43.22 1.47 ;
      RECT 41.655 2.5 44.465 2.7 ;
      RECT 43.705 1.27 44.425 1.47 ;
      RECT 44.39 0.74 45.11 0.94 ;
      RECT 44.39 2.92 45.11 3.12 ;
      RECT 46.18 2.09 51.36 2.29 ;
      RECT 46.83 1.27 48.75 1.47 ;
      RECT 48.85 1.68 49.65 1.88 ;
      RECT 49.575 1.27 50.295 1.47 ;
    LAYER Metal3 ;
      RECT 0.11 0.74 52.21 0.94 ;
      RECT 0.11 1.27 52.21 1.47 ;
      RECT 0.11 2.92 52.21 3.12 ;
  END
END sp_dfrbp4_1

END LIBRARY
