VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 52800 14880 ) ;
ROW ROW_0 AmplegateSite 2400 2400 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 AmplegateSite 2400 7440 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 9 ;
    - TAP_0 TAP + SOURCE DIST + FIXED ( 2400 2400 ) FS ;
    - TAP_1 TAP + SOURCE DIST + FIXED ( 26400 2400 ) FS ;
    - TAP_2 TAP + SOURCE DIST + FIXED ( 49440 2400 ) FS ;
    - TAP_3 TAP + SOURCE DIST + FIXED ( 2400 7440 ) N ;
    - TAP_4 TAP + SOURCE DIST + FIXED ( 26400 7440 ) N ;
    - TAP_5 TAP + SOURCE DIST + FIXED ( 49440 7440 ) N ;
    - u1 INV_8 + PLACED ( 3360 2400 ) FS ;
    - u2 INV_8 + PLACED ( 12960 7440 N ;
    - u3 NOR3_2 + PLACED ( 36960 7440 ) N ;
END COMPONENTS
END DESIGN
