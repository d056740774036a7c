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
        RECT 5.415 1.055 5.625 1.345 ;
        RECT 5.52 1.12 5.845 1.28 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.055 7.545 1.345 ;
        RECT 7.115 1.12 7.44 1.28 ;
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
        RECT 2.585 2.28 10.375 2.44 ;
    END
  END CLK
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 0.6 0.53 4.47 ;
        RECT 0.135 2.215 0.53 2.505 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.43 0.6 12.59 4.47 ;
        RECT 12.43 2.215 12.825 2.505 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 3.87 1.04 5.04 ;
        RECT 11.92 3.87 12.08 5.04 ;
        RECT 1.9 4.13 2.06 5.04 ;
        RECT 3.91 4.13 4.07 5.04 ;
        RECT 5.89 4.13 6.05 5.04 ;
        RECT 6.91 4.13 7.07 5.04 ;
        RECT 8.89 4.13 9.05 5.04 ;
        RECT 10.9 4.13 11.06 5.04 ;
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
        RECT 0.88 0 1.04 0.86 ;
        RECT 1.9 0 2.06 0.81 ;
        RECT 3.91 0 4.07 0.81 ;
        RECT 5.89 0 6.05 0.81 ;
        RECT 6.91 0 7.07 0.81 ;
        RECT 8.89 0 9.05 0.81 ;
        RECT 10.9 0 11.06 0.81 ;
        RECT 11.92 0 12.08 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.39 0.55 1.55 1.28 ;
        RECT 2.89 0.55 3.05 1.62 ;
        RECT 3.4 0.55 3.56 1.28 ;
        RECT 4.9 0.55 5.06 1.62 ;
        RECT 6.4 0.55 6.56 1.96 ;
        RECT 7.9 0.55 8.06 1.62 ;
        RECT 9.4 0.55 9.56 1.28 ;
        RECT 9.91 0.55 10.07 1.62 ;
        RECT 11.41 0.55 11.57 1.28 ;
        RECT 0.75 1.12 1.55 1.28 ;
        RECT 1.39 1.12 2.365 1.28 ;
        RECT 3.4 1.12 4.375 1.28 ;
        RECT 8.585 1.12 9.56 1.28 ;
        RECT 10.595 1.12 11.57 1.28 ;
        RECT 11.41 1.12 12.21 1.28 ;
        RECT 1.595 1.46 3.05 1.62 ;
        RECT 3.605 1.46 5.06 1.62 ;
        RECT 7.9 1.46 9.355 1.62 ;
        RECT 9.91 1.46 11.365 1.62 ;
        RECT 2.205 1.8 10.755 1.96 ;
        RECT 2.205 1.88 2.365 2.84 ;
        RECT 10.595 1.88 10.755 2.84 ;
        RECT 2.205 2.76 10.755 2.92 ;
        RECT 6.4 2.76 6.56 4.39 ;
        RECT 1.595 3.1 3.05 3.26 ;
        RECT 2.89 3.1 3.05 4.39 ;
        RECT 3.605 3.1 5.06 3.26 ;
        RECT 4.9 3.1 5.06 4.39 ;
        RECT 7.9 3.1 9.355 3.26 ;
        RECT 7.9 3.1 8.06 4.39 ;
        RECT 9.91 3.1 11.365 3.26 ;
        RECT 9.91 3.1 10.07 4.39 ;
        RECT 1.39 3.44 2.365 3.6 ;
        RECT 1.39 3.44 1.55 4.39 ;
        RECT 3.4 3.44 4.375 3.6 ;
        RECT 3.4 3.44 3.56 4.39 ;
        RECT 8.585 3.44 9.56 3.6 ;
        RECT 9.4 3.44 9.56 4.39 ;
        RECT 10.595 3.44 11.57 3.6 ;
        RECT 11.41 3.44 11.57 4.39 ;
  END
END ibd_dff2_1

END LIBRARY
