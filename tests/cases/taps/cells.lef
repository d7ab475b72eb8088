# Site, tap, fill and two logic cells of the tap rule cases
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO drive INTEGER ;
END PROPERTYDEFINITIONS

SITE AmplegateSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END AmplegateSite

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
END TAP

MACRO FILL
  CLASS CORE SPACER ;
  SIZE 0.480 BY 5.040 ;
  SITE AmplegateSite ;
END FILL

MACRO INV_8
  CLASS CORE ;
  SIZE 3.840 BY 5.040 ;
  SITE AmplegateSite ;
  PROPERTY drive 8 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.170 1.800 0.400 2.400 ;
    END
  END A
END INV_8

MACRO NOR3_2
  CLASS CORE ;
  SIZE 4.320 BY 5.040 ;
  SITE AmplegateSite ;
  OBS
    LAYER Metal1 ;
      RECT 0.500 1.000 1.000 2.000 ;
  END
END NOR3_2

END LIBRARY
