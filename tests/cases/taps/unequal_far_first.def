VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_unequal ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 105600 19680 ) ;
ROW ROW_0 AmplegateSite 4800 4800 FS DO 100 BY 1 STEP 960 0 ;
COMPONENTS 4 ;
    - TAP_0 TAP + SOURCE DIST + FIXED ( 4800 4800 ) FS ;
    - TAP_1 TAP + SOURCE DIST + FIXED ( 98880 4800 ) FS ;
    - far NOR3_2 + PLACED ( 62400 4800 ) FS ;
    - near INV_8 + PLACED ( 24000 4800 ) FS ;
END COMPONENTS
END DESIGN
