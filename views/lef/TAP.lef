# TAP: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN TAP 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
        RECT 0.400 3.330 0.560 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.240 0.560 1.270 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
END TAP

END LIBRARY
