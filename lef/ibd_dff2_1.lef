VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_dff2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_dff2_1 0 0 ;
  SIZE 12.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 0.985 5.625 1.415 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 0.985 7.545 1.415 ;
    END
  END D1
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.78 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.335 2.255 6.625 2.465 ;
        RECT 2.39 2.28 10.57 2.44 ;
    END
  END CLK
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.6 0.335 4.47 ;
        RECT 0.135 2.215 0.345 2.505 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.625 0.6 12.785 4.47 ;
        RECT 12.615 2.215 12.825 2.505 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 3.87 0.845 5.04 ;
        RECT 12.115 3.87 12.275 5.04 ;
        RECT 1.705 4.13 1.865 5.04 ;
        RECT 3.715 4.13 3.875 5.04 ;
        RECT 5.89 4.13 6.05 5.04 ;
        RECT 6.91 4.13 7.07 5.04 ;
        RECT 9.085 4.13 9.245 5.04 ;
        RECT 11.095 4.13 11.255 5.04 ;
        RECT 0 4.8 12.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 12.96 0.24 ;
        RECT 0.685 0 0.845 0.86 ;
        RECT 1.705 0 1.865 0.81 ;
        RECT 3.715 0 3.875 0.81 ;
        RECT 5.89 0 6.05 0.81 ;
        RECT 6.91 0 7.07 0.81 ;
        RECT 9.085 0 9.245 0.81 ;
        RECT 11.095 0 11.255 0.81 ;
        RECT 12.115 0 12.275 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.195 0.55 1.355 1.28 ;
        RECT 2.695 0.55 2.855 1.62 ;
        RECT 3.205 0.55 3.365 1.28 ;
        RECT 4.705 0.55 4.865 1.62 ;
        RECT 6.4 0.55 6.56 1.96 ;
        RECT 8.095 0.55 8.255 1.62 ;
        RECT 9.595 0.55 9.755 1.28 ;
        RECT 10.105 0.55 10.265 1.62 ;
        RECT 11.605 0.55 11.765 1.28 ;
        RECT 0.565 1.12 1.355 1.28 ;
        RECT 1.195 1.12 2.17 1.28 ;
        RECT 3.205 1.12 4.18 1.28 ;
        RECT 8.78 1.12 9.755 1.28 ;
        RECT 10.79 1.12 11.765 1.28 ;
        RECT 11.605 1.12 12.395 1.28 ;
        RECT 1.4 1.46 2.855 1.62 ;
        RECT 3.41 1.46 4.865 1.62 ;
        RECT 8.095 1.46 9.55 1.62 ;
        RECT 10.105 1.46 11.56 1.62 ;
        RECT 2.01 1.8 10.95 1.96 ;
        RECT 2.01 1.88 2.17 2.84 ;
        RECT 10.79 1.88 10.95 2.84 ;
        RECT 2.01 2.76 10.95 2.92 ;
        RECT 6.4 2.76 6.56 4.39 ;
        RECT 1.4 3.1 2.855 3.26 ;
        RECT 2.695 3.1 2.855 4.39 ;
        RECT 3.41 3.1 4.865 3.26 ;
        RECT 4.705 3.1 4.865 4.39 ;
        RECT 8.095 3.1 9.55 3.26 ;
        RECT 8.095 3.1 8.255 4.39 ;
        RECT 10.105 3.1 11.56 3.26 ;
        RECT 10.105 3.1 10.265 4.39 ;
        RECT 1.195 3.44 2.17 3.6 ;
        RECT 1.195 3.44 1.355 4.39 ;
        RECT 3.205 3.44 4.18 3.6 ;
        RECT 3.205 3.44 3.365 4.39 ;
        RECT 8.78 3.44 9.755 3.6 ;
        RECT 9.595 3.44 9.755 4.39 ;
        RECT 10.79 3.44 11.765 3.6 ;
        RECT 11.605 3.44 11.765 4.39 ;
  END
END ibd_dff2_1

END LIBRARY
