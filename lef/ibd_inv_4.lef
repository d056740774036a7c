VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ibd_inv_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8424 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 2.13 0.345 2.49 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2312 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.075 0.88 1.235 4.4 ;
        RECT 1.095 2.165 1.305 2.455 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 2.78 0.725 5.04 ;
        RECT 1.585 2.78 1.745 5.04 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
        RECT 0.565 0 0.725 1.82 ;
        RECT 1.585 0 1.745 1.82 ;
    END
  END VSS
END ibd_inv_4

END LIBRARY
