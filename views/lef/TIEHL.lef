# TIEHL: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIEHL
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN TIEHL 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1300 ;
    ANTENNADIFFAREA 0.8325 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.575 0.870 1.785 ;
        RECT 0.135 1.535 0.345 1.575 ;
        RECT 0.175 2.245 0.335 4.570 ;
        RECT 0.135 1.785 0.345 2.245 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 ;
    ANTENNADIFFAREA 0.5550 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 2.625 1.305 2.665 ;
        RECT 0.580 2.415 1.340 2.625 ;
        RECT 1.115 0.550 1.275 1.955 ;
        RECT 1.095 1.955 1.305 2.415 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
        RECT 1.115 3.330 1.275 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.240 0.335 1.270 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
END TIEHL

END LIBRARY
