VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_limit_exact ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 52800 9840 ) ;
ROW ROW_0 AmplegateSite 2400 2400 FS DO 100 BY 1 STEP 480 0 ;
# Place u1 off the site grid, because site positions only give distances in steps of 0.24 um.
# Its centre lies exactly 20.00 um from TAP_0.
COMPONENTS 3 ;
    - TAP_0 TAP + SOURCE DIST + FIXED ( 2400 2400 ) FS ;
    - TAP_1 TAP + SOURCE DIST + FIXED ( 49440 2400 ) FS ;
    - u1 INV_8 + PLACED ( 20960 2400 ) FS ;
END COMPONENTS
END DESIGN
