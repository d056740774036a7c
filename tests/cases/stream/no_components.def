VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ibd_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 30240 ) ;
ROW ROW_0 ibd_site 4800 5040 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 ibd_site 4800 10080 FS DO 30 BY 1 STEP 480 0 ;
ROW ROW_2 ibd_site 4800 15120 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_3 ibd_site 4800 20160 FS DO 30 BY 1 STEP 480 0 ;
END DESIGN
