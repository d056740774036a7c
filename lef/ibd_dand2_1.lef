VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_dand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_dand2_1 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1235 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.485 1.785 2.915 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1235 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.455 1.305 1.885 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1755 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.455 0.825 1.885 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.093 LAYER Metal1 ;
    ANTENNADIFFAREA 0.442 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.475 0.525 3.635 4.385 ;
        RECT 2.235 1.59 3.635 1.75 ;
        RECT 1.755 3.135 3.705 3.425 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.965 3.785 3.125 5.04 ;
        RECT 0.355 4.23 0.515 5.04 ;
        RECT 1.935 4.28 2.095 5.04 ;
        RECT 0 4.8 3.84 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
        RECT 0.355 0 0.515 1.255 ;
        RECT 2.965 0 3.125 0.785 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.815 0.55 2.665 0.71 ;
        RECT 1.855 1.02 2.015 2.265 ;
        RECT 3.095 2.055 3.255 2.315 ;
        RECT 0.865 2.105 3.255 2.265 ;
        RECT 0.865 2.105 1.025 4.49 ;
        RECT 0.865 3.135 1.535 3.295 ;
        RECT 1.375 3.135 1.535 4.54 ;
  END
END ibd_dand2_1

END LIBRARY
