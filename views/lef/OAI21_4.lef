# OAI21_4: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OAI21_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN OAI21_4 0.000 0.000 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.6000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.860 0.345 1.150 ;
        RECT 0.175 0.550 0.335 0.860 ;
        RECT 1.095 0.860 1.355 1.150 ;
        RECT 1.195 0.550 1.355 0.860 ;
        RECT 2.055 0.860 2.375 1.150 ;
        RECT 2.215 0.550 2.375 0.860 ;
        RECT 3.210 0.860 3.420 1.150 ;
        RECT 3.235 0.550 3.395 0.860 ;
        RECT 1.195 3.580 1.355 4.570 ;
        RECT 1.095 3.290 1.355 3.580 ;
        RECT 0.175 3.580 0.335 4.570 ;
        RECT 0.135 3.290 0.345 3.580 ;
        RECT 0.175 2.625 0.335 3.290 ;
        RECT 4.765 2.625 4.925 4.570 ;
        RECT 5.785 2.625 5.945 4.570 ;
        RECT 0.110 2.415 6.010 2.625 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 1.995 4.480 2.205 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.995 1.930 2.205 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 4.700 1.995 5.755 2.205 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 3.330 2.375 4.800 ;
        RECT 3.235 3.330 3.395 4.800 ;
        RECT 4.255 3.330 4.415 4.800 ;
        RECT 0.000 4.800 6.240 5.280 ;
        RECT 5.275 3.330 5.435 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.765 0.240 4.925 1.270 ;
        RECT 5.785 0.240 5.945 1.270 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.550 0.845 1.575 ;
      RECT 1.705 0.550 1.865 1.575 ;
      RECT 2.725 0.550 2.885 1.575 ;
      RECT 3.745 0.550 3.905 1.575 ;
      RECT 4.255 0.550 4.415 1.575 ;
      RECT 0.620 1.575 5.500 1.785 ;
      RECT 5.275 0.550 5.435 1.575 ;
      RECT 0.685 3.045 0.845 4.570 ;
      RECT 1.705 3.045 1.865 4.570 ;
      RECT 2.725 3.045 2.885 4.570 ;
      RECT 3.745 3.045 3.905 4.570 ;
      RECT 0.620 2.835 3.970 3.045 ;
    LAYER Metal2 ;
      RECT 2.060 0.860 2.260 2.665 ;
      RECT 3.215 0.860 3.415 2.665 ;
      RECT 0.140 0.860 0.340 3.580 ;
      RECT 1.100 0.860 1.300 3.580 ;
  END
END OAI21_4

END LIBRARY
