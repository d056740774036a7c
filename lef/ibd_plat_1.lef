VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_plat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_plat_1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1625 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.08 1.305 1.44 ;
        RECT 1.2 1.18 1.405 1.34 ;
    END
  END D
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.115 0.865 2.325 ;
        RECT 0.635 2.14 2.395 2.3 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1625 LAYER Metal1 ;
    ANTENNADIFFAREA 0.68 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.94 0.58 4.1 4.43 ;
        RECT 3.94 2.075 4.185 2.365 ;
        RECT 2.615 2.14 3.94 2.3 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.43 3.49 3.59 5.04 ;
        RECT 0.94 3.885 1.1 5.04 ;
        RECT 2.92 3.885 3.08 5.04 ;
        RECT 0 4.8 4.32 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 4.32 0.24 ;
        RECT 0.94 0 1.1 0.86 ;
        RECT 2.92 0 3.08 0.86 ;
        RECT 3.43 0 3.59 1.18 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.43 0.6 0.59 1.82 ;
        RECT 1.93 0.6 2.09 1.34 ;
        RECT 1.93 1.18 3.25 1.34 ;
        RECT 3.09 1.18 3.25 1.58 ;
        RECT 3.09 1.42 3.72 1.58 ;
        RECT 0.09 1.66 2.395 1.82 ;
        RECT 0.09 1.66 0.25 2.78 ;
        RECT 0.09 2.62 1.885 2.78 ;
        RECT 0.43 2.62 0.59 4.485 ;
        RECT 1.93 2.96 3.72 3.12 ;
        RECT 1.93 2.96 2.09 4.485 ;
  END
END ibd_plat_1

END LIBRARY
