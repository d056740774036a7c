VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ibd_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ibd_site

END LIBRARY
