VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN adder ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6720 16650 ) ;
ROW ROW_1 ncl_site 960 6660 FS DO 10 BY 1 STEP 480 0 ;
ROW ROW_0 ncl_site 960 3330 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_2 ncl_site 960 9990 N DO 10 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
    - g0 ncl_th22_1 + PLACED ( 960 3330 ) N ;
    - g1 ncl_th22_1 + PLACED ( 960 6660 ) FS ;
    - inv ncl_inv_1
      + PLACED ( 960 9990 ) N ;
    - TAP_0 ncl_tap_1 + SOURCE DIST + PLACED ( 5280 3330 ) N ;
    - TAP_1 ncl_tap_1 + SOURCE DIST + PLACED ( 5280 6660 ) FS ;
    - FILLER_0 ncl_tap_1 + SOURCE DIST + PLACED ( 3360 9990 ) N ;
    - FILLER_1 ncl_tap_1 + SOURCE DIST + PLACED ( 3840 9990 ) N ;
    - FILLER_2 ncl_tap_1 + SOURCE DIST + PLACED ( 4320 9990 ) N ;
    - FILLER_3 ncl_tap_1 + SOURCE DIST + PLACED ( 4800 9990 ) N ;
    - FILLER_4 ncl_tap_1 + SOURCE DIST + PLACED ( 5280 9990 ) N ;
END COMPONENTS
END DESIGN
