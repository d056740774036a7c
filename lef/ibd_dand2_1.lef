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
      ANTENNAGATEAREA 0.117 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.47 1.785 2.9 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.117 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.44 1.305 1.87 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.221 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.44 0.825 1.87 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.054 LAYER Metal1 ;
    ANTENNADIFFAREA 0.442 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.985 0.55 3.145 4.41 ;
        RECT 1.785 3.12 3.225 3.41 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.475 3.81 2.635 5.04 ;
        RECT 0.385 3.86 0.545 5.04 ;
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
        RECT 0.385 0 0.545 1.23 ;
        RECT 2.475 0 2.635 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.855 0.63 2.015 2.25 ;
        RECT 2.605 2.04 2.765 2.3 ;
        RECT 0.895 2.09 2.765 2.25 ;
        RECT 0.895 2.09 1.055 4.46 ;
        RECT 0.895 3.12 1.565 3.28 ;
        RECT 1.405 3.12 1.565 4.54 ;
  END
END ibd_dand2_1

END LIBRARY
