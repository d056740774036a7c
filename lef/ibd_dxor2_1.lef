VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_dxor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_dxor2_1 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2548 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 2.09 5.145 2.52 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2548 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 2.57 5.625 3 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1274 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.61 3.225 2.04 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1274 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 1.61 4.665 2.04 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2834 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.61 2.745 2.04 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.093 LAYER Metal1 ;
    ANTENNADIFFAREA 0.697 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.625 0.335 4.45 ;
        RECT 0.135 1.61 0.345 2.04 ;
        RECT 0.175 2.64 1.685 2.8 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.093 LAYER Metal1 ;
    ANTENNADIFFAREA 0.697 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.785 0.625 8.945 4.45 ;
        RECT 8.775 1.61 8.985 2.04 ;
        RECT 7.435 2.64 8.945 2.8 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 3.17 0.845 5.04 ;
        RECT 8.275 3.17 8.435 5.04 ;
        RECT 2.775 4.13 2.935 5.04 ;
        RECT 6.185 4.13 6.345 5.04 ;
        RECT 1.195 4.28 1.355 5.04 ;
        RECT 7.765 4.28 7.925 5.04 ;
        RECT 0 4.8 9.12 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 9.12 0.24 ;
        RECT 0.685 0 0.845 0.885 ;
        RECT 2.265 0 2.425 0.55 ;
        RECT 8.275 0 8.435 0.885 ;
        RECT 2.215 0.55 2.475 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.17 0.55 1.43 0.71 ;
        RECT 1.68 0.55 1.94 0.71 ;
        RECT 1.73 0.55 1.89 1.05 ;
        RECT 2.725 0.55 2.985 1.39 ;
        RECT 2.855 0.55 7.44 0.71 ;
        RECT 4.765 0.55 5.025 0.71 ;
        RECT 7.18 0.55 7.44 0.71 ;
        RECT 7.69 0.55 7.95 0.71 ;
        RECT 1.22 0.71 1.38 2.42 ;
        RECT 7.74 0.71 7.9 2.42 ;
        RECT 1.68 0.89 2.855 1.05 ;
        RECT 3.235 0.89 5.535 1.05 ;
        RECT 3.235 0.89 3.495 1.39 ;
        RECT 5.275 0.89 5.535 1.05 ;
        RECT 5.715 0.89 6.825 1.05 ;
        RECT 5.715 0.89 5.875 1.39 ;
        RECT 6.565 0.89 6.825 1.39 ;
        RECT 3.745 1.23 4.005 1.39 ;
        RECT 4.255 1.23 4.515 1.39 ;
        RECT 4.255 1.23 5.875 1.39 ;
        RECT 6.055 1.23 6.315 1.39 ;
        RECT 3.795 1.39 3.955 2.42 ;
        RECT 6.105 1.39 6.265 2.42 ;
        RECT 0.555 2.26 4.005 2.42 ;
        RECT 2.265 2.26 2.425 4.54 ;
        RECT 6.055 2.26 8.565 2.42 ;
        RECT 6.695 2.26 6.855 4.54 ;
        RECT 1.755 4.28 2.425 4.54 ;
        RECT 6.695 4.28 7.365 4.54 ;
  END
END ibd_dxor2_1

END LIBRARY
