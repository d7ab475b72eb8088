VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_pass ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 52800 19920 ) ;
ROW ROW_0 AmplegateSite 2400 2400 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 AmplegateSite 2400 7440 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_2 AmplegateSite 2400 12480 FS DO 100 BY 1 STEP 480 0 ;
TRACKS X 240 DO 110 STEP 480 LAYER Metal1 ;
TRACKS Y 210 DO 47 STEP 420 LAYER Metal1 ;
COMPONENTS 17 ;
    - TAP_0 TAP + SOURCE DIST + FIXED ( 2400 2400 ) FS ;
    - TAP_1 TAP + SOURCE DIST + FIXED ( 26400 2400 ) FS ;
    - TAP_2 TAP + SOURCE DIST + FIXED ( 49440 2400 ) FS ;
    - TAP_3 TAP + SOURCE DIST + FIXED ( 2400 7440 ) N ;
    - TAP_4 TAP + SOURCE DIST + FIXED ( 26400 7440 ) N ;
    - TAP_5 TAP + SOURCE DIST + FIXED ( 49440 7440 ) N ;
    - TAP_6 TAP + SOURCE DIST + FIXED ( 2400 12480 ) FS ;
    - TAP_7 TAP + SOURCE DIST + FIXED ( 26400 12480 ) FS ;
    - TAP_8 TAP + SOURCE DIST + FIXED ( 49440 12480 ) FS ;
    - u1 INV_8 + PLACED ( 3360 2400 ) FS ;
    - u2 NOR3_2 + PLACED ( 12480 2400 ) FS ;
    - FILLER_0 FILL + SOURCE DIST + PLACED ( 16800 2400 ) FS ;
    - u3 INV_8 + PLACED ( 40800 2400 ) FS ;
    - u4 NOR3_2
      + SOURCE USER
      + PLACED ( 36960 7440 ) N ;
    - u5 INV_8 + PLACED ( 8160 7440 ) N ;
    - u6 INV_8 + PLACED ( 12960 12480 ) FS ;
    - u7 NOR3_2 + PLACED ( 30240 12480 ) FS ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 13440 0 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( u1 A ) + USE SIGNAL ;
END NETS
END DESIGN
