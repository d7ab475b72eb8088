# BUF_8: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BUF_8
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN BUF_8 0.000 0.000 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8500 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 3.580 1.865 4.570 ;
        RECT 1.575 3.290 1.865 3.580 ;
        RECT 1.705 0.550 1.865 1.995 ;
        RECT 2.725 0.550 2.885 1.995 ;
        RECT 2.725 2.205 2.885 4.570 ;
        RECT 3.905 1.995 3.970 2.205 ;
        RECT 3.745 0.550 3.905 4.570 ;
        RECT 1.385 1.995 3.745 2.205 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.955 0.345 1.995 ;
        RECT 0.110 1.995 0.655 2.205 ;
        RECT 0.135 2.205 0.345 2.665 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 3.330 0.335 4.800 ;
        RECT 1.195 3.330 1.355 4.800 ;
        RECT 2.215 3.330 2.375 4.800 ;
        RECT 3.235 3.330 3.395 4.800 ;
        RECT 0.000 4.800 4.800 5.280 ;
        RECT 4.255 3.330 4.415 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.240 0.335 1.270 ;
        RECT 1.195 0.240 1.355 1.270 ;
        RECT 2.215 0.240 2.375 1.270 ;
        RECT 3.235 0.240 3.395 1.270 ;
        RECT 4.255 0.240 4.415 1.270 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.615 0.860 0.845 1.150 ;
      RECT 0.685 0.550 0.845 0.860 ;
      RECT 0.620 2.415 1.675 2.625 ;
      RECT 0.685 2.625 0.845 4.570 ;
      RECT 0.615 3.290 0.685 3.580 ;
    LAYER Metal2 ;
      RECT 0.620 0.860 0.820 3.580 ;
      RECT 1.580 1.955 1.780 3.580 ;
  END
END BUF_8

END LIBRARY
