VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_dor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_dor2_1 0 0 ;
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
        RECT 1.095 2.485 1.305 2.915 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1235 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.485 1.785 2.915 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1885 LAYER Metal1 ;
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
        RECT 3.445 0.525 3.605 4.385 ;
        RECT 2.17 2.57 2.33 3.425 ;
        RECT 1.755 3.135 3.705 3.425 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 3.785 3.095 5.04 ;
        RECT 0.865 4.18 1.025 5.04 ;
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
        RECT 2.935 0 3.095 0.785 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 2.425 0.5 2.585 2.265 ;
        RECT 0.815 0.55 2.095 0.71 ;
        RECT 1.375 1.02 1.535 2.265 ;
        RECT 3.065 2.055 3.225 2.315 ;
        RECT 0.355 2.105 3.225 2.265 ;
        RECT 0.355 2.105 0.515 4.44 ;
        RECT 0.355 3.135 1.535 3.295 ;
        RECT 1.375 3.135 1.535 4.54 ;
  END
END ibd_dor2_1

END LIBRARY
