# FILL: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FILL
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN FILL 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.480 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
END FILL

END LIBRARY
