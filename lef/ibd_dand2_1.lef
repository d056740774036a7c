VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_dand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_dand2_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1235 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.495 1.785 2.925 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1235 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.465 1.305 1.895 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1755 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.465 0.825 1.895 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.054 LAYER Metal1 ;
    ANTENNADIFFAREA 0.425 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.985 0.5 3.145 4.385 ;
        RECT 1.785 3.145 3.225 3.435 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.475 3.785 2.635 5.04 ;
        RECT 0.385 4.23 0.545 5.04 ;
        RECT 1.965 4.28 2.125 5.04 ;
        RECT 0 4.8 3.36 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.36 0.24 ;
        RECT 0.385 0 0.545 1.255 ;
        RECT 2.475 0 2.635 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.855 0.655 2.015 2.275 ;
        RECT 2.605 2.065 2.765 2.325 ;
        RECT 0.895 2.115 2.765 2.275 ;
        RECT 0.895 2.115 1.055 4.49 ;
        RECT 0.895 3.145 1.565 3.305 ;
        RECT 1.405 3.145 1.565 4.54 ;
  END
END ibd_dand2_1

END LIBRARY
