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

END LIBRARY
