VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ibd_other_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ibd_other_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ibd_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.48 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
END ibd_other_1

END LIBRARY
