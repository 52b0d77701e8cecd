VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 19980 ) ;
ROW ROW_0 ncl_site 6720 6660 FS DO 14 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - FILLER_0_0 ncl_tap_1 + SOURCE DIST + PLACED ( 6720 6660 ) FS ;
    - TAP_TAPCELL_ROW_0_1 ncl_tap_1 + SOURCE DIST + PLACED ( 7200 6660 ) FS ;
    - ring.either_0 ncl_th12_1 + PLACED ( 7680 6660 ) FS ;
    - ring.carry_reset_register_1 ncl_th22d_1
      + PLACED ( 9600 6660 ) FS ;
    - joined_0 ncl_th12_1 + PLACED ( 15360 6660 ) FS ;
    - spare_inv_1_0 ncl_inv_1 + PLACED ( 17280 6660 ) FS ;
END COMPONENTS
END DESIGN
